* Switch-node admittance of an off unit
* The unit's copy from sizing/unit_breakdown.py has its MIMs removed and its tank ports on
* the switch nodes. The ports are driven differentially at VB, where the pull-ups hold the
* nodes of an off unit, and the admittance between them is written from 2 to 20 GHz.
.include header.inc
.include unit.inc

vsupply vdd 0 {vdd}
vbias vb 0 {vb}
venable en 0 0
vlp lp 0 dc {vb} ac 0.5
vln ln 0 dc {vb} ac -0.5
xunit lp ln en vb vdd 0 quelt_capunit

* Hold a node that only capacitors reach, such as a resistor body
.options rshunt=1e12

.control
* Hold ngspice to one thread, because the runs share the cores
set num_threads=1
set noaskquit
set wr_singlescale
set wr_vecnames
echo "breakdown: admittance between the switch nodes, unit off"
ac lin 91 2g 20g
let g = real(i(vln) - i(vlp)) / 2
let b = imag(i(vln) - i(vlp)) / 2
wrdata nodes.txt g b
echo "sizing: done"
.endc
.end
