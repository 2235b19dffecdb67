* Core admittance across the tank
* The core on the tank inductor model with IBIAS sunk gives the tank's and the centre tap's DC
* levels; a copy held at those levels gives the differential admittance at 10 GHz, code by code,
* with VTUNE at the middle of the supply.
.include header.inc
.include inductor.inc
.include core.inc

vsupply vdd 0 {vdd}
vtune tune 0 {vdd / 2}
vbit0 b0 0 0
vbit1 b1 0 0
vbit2 b2 0 0
ibias ibias 0 100u
xinductor lp ln lct tank_inductor
xcore vdd 0 ibias b0 b1 b2 tune lp ln lct quelt_vco_core

* Copy for the admittance
ibias_copy ibias_copy 0 100u
vlp lpa 0 dc 0.6 ac 0.5
vln lna 0 dc 0.6 ac -0.5
vlct lcta 0 dc 0.6
xcopy vdd 0 ibias_copy b0 b1 b2 tune lpa lna lcta quelt_vco_core

* Shunt every node with 1 Tohm, which shortens the operating point of the extracted bank
.options rshunt=1e12

.control
* Hold ngspice to one thread, because the runs share the cores
set num_threads=1
set noaskquit
set wr_singlescale
set wr_vecnames
set appendwrite
echo "core: admittance of the core at codes 0 and 7"
let supply = @vsupply[dc]
foreach code 0 7
  let level = ($code gt 0) * supply
  alter vbit0 dc = $&level
  alter vbit1 dc = $&level
  alter vbit2 dc = $&level
  op
  let tank = v(lp)
  let tap = v(lct)
  echo "core_code = $code tank_v = $&tank tap_v = $&tap"
  alter vlp dc = $&tank
  alter vln dc = $&tank
  alter vlct dc = $&tap
  destroy all
  ac lin 3 9.5g 10.5g
  let code_n = real(frequency) * 0 + $code
  let g = real(i(vln) - i(vlp)) / 2
  let b = imag(i(vln) - i(vlp)) / 2
  wrdata core.txt code_n g b
  destroy all
end
echo "sizing: done"
.endc
.end
