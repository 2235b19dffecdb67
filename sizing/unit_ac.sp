* Switched MIM unit admittance
* The differential admittance between LP and LN from 2 to 20 GHz, unit on and off,
* with the tank nodes at the pair's gate-source voltage.
.include header.inc
.include unit.inc

vsupply vdd 0 {vdd}
vbias vb 0 {vb}
venable en 0 0
vlp lp 0 dc {vtank} ac 0.5
vln ln 0 dc {vtank} ac -0.5
xunit lp ln en vb vdd 0 quelt_capunit

* Reference MIM for the corner's capacitance
vreference reference 0 dc {vtank} ac 1
xreference reference 0 cap_cmim w=10u l=10u

.control
* Hold ngspice to one thread, because the runs share the cores
set num_threads=1
set noaskquit
set wr_singlescale
set wr_vecnames
set appendwrite
echo "unit: admittance of the unit, on and off"

* Sweep each state
let supply = @vsupply[dc]
foreach level 1 0
  let drive = $level * supply
  alter venable dc = $&drive
  ac lin 91 2g 20g
  let state = real(frequency) * 0 + $level
  let g = real(i(vln) - i(vlp)) / 2
  let b = imag(i(vln) - i(vlp)) / 2
  let reference = -imag(i(vreference)) / (2 * pi * real(frequency))
  wrdata unit.txt state g b reference
  destroy all
end
echo "sizing: done"
.endc
.end
