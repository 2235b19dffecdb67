* Fine array cell against VTUNE
* The whole cell between the tank nodes, driven differentially at the tank's DC level,
* swept over the VTUNE range from 2 to 20 GHz.
.include header.inc
.include finecap.inc

vsupply vdd 0 {vdd}
vtune tune 0 0.15
vlp lp 0 dc {vtank} ac 0.5
vln ln 0 dc {vtank} ac -0.5
xfine lp ln tune vdd 0 quelt_finecap

.control
set noaskquit
set wr_singlescale
set wr_vecnames
set appendwrite

* Hold ngspice to one thread, because the runs share the cores
set num_threads=1
echo "fine: cell capacitance against VTUNE"

* Read the ladder's supply current
op
let supply = -i(vsupply)
echo "fine_supply_a = $&supply"
destroy all

* Step VTUNE over its range
let level = 0.15
let last = @vsupply[dc] - 0.15 + 1e-6
while level le last
  alter vtune dc = $&level
  ac lin 19 2g 20g
  let tune_v = real(frequency) * 0 + $&level
  let g = real(i(vln) - i(vlp)) / 2
  let b = imag(i(vln) - i(vlp)) / 2
  wrdata fine.txt tune_v g b
  destroy all
  let level = level + 0.03
end
echo "sizing: done"
.endc
.end
