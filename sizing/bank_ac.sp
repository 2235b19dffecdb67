* Coarse bank admittance by code
* The differential admittance between LP and LN from 2 to 20 GHz at every code,
* with the tank nodes at the pair's gate-source voltage.
.include header.inc
.include bank.inc

vsupply vdd 0 {vdd}
vbias vb 0 {vb}
vbit0 b0 0 0
vbit1 b1 0 0
vbit2 b2 0 0
vlp lp 0 dc {vtank} ac 0.5
vln ln 0 dc {vtank} ac -0.5
xbank lp ln b0 b1 b2 vb vdd 0 quelt_capbank3

* Shunt every node with 1 Tohm, which halves the operating-point time of the extracted bank
.options rshunt=1e12

.control
* Hold ngspice to one thread, because the runs share the cores
set num_threads=1
set noaskquit
set wr_singlescale
set wr_vecnames
set appendwrite
echo "bank: admittance of the bank at every code"

* Sweep each code, B0 the least significant bit
let supply = @vsupply[dc]
let code = 0
while code < 8
  let level0 = (code - 2 * floor(code / 2)) * supply
  let level1 = (floor(code / 2) - 2 * floor(code / 4)) * supply
  let level2 = floor(code / 4) * supply
  alter vbit0 dc = $&level0
  alter vbit1 dc = $&level1
  alter vbit2 dc = $&level2
  ac lin 19 2g 20g
  let code_n = real(frequency) * 0 + $&code
  let g = real(i(vln) - i(vlp)) / 2
  let b = imag(i(vln) - i(vlp)) / 2
  wrdata bank.txt code_n g b
  destroy all
  let code = code + 1
end
echo "sizing: done"
.endc
.end
