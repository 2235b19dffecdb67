* Fine-array element against VTUNE
* One candidate element on each tank node, driven differentially at the tank's DC level,
* swept over the VTUNE range from 2 to 20 GHz.
.include header.inc
.include element.inc

vsupply vdd 0 {vdd}
vbias vb 0 {vb}
vtune tune 0 0.15
vlp lp 0 dc {vtank} ac 0.5
vln ln 0 dc {vtank} ac -0.5
xelementp lp tune vb 0 fine_element mim={fine_mim} width={fine_width} length={fine_length} fingers={fine_fingers} devices={fine_devices} resistor={fine_resistor}
xelementn ln tune vb 0 fine_element mim={fine_mim} width={fine_width} length={fine_length} fingers={fine_fingers} devices={fine_devices} resistor={fine_resistor}

.control
* Hold ngspice to one thread, because the runs share the cores
set num_threads=1
set noaskquit
set wr_singlescale
set wr_vecnames
set appendwrite
echo "fine: element capacitance against VTUNE"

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
