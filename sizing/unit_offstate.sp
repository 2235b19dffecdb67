* Off-state stress of the unit
* The unit is off with its bias at 0.75 VDD, and each tank node swings 0.475 V peak at 10 GHz
* about the pair's gate-source voltage, as at code 0 on the fast corner.
.include header.inc
.include unit.inc

vsupply vdd 0 {vdd}
vbias vb 0 {vb}
venable en 0 0
vlp lp 0 dc {vtank} sin({vtank} 0.475 10g)
vln ln 0 dc {vtank} sin({vtank} -0.475 10g)
xunit lp ln en vb vdd 0 quelt_capunit

.control
* Hold ngspice to one thread, because the runs share the cores
set num_threads=1
set noaskquit
echo "offstate: switch nodes of an off unit"
tran 1p 3n 2n
let peak_p = vecmax(v(xunit.sp))
let peak_n = vecmax(v(xunit.sn))
let least_p = vecmin(v(xunit.sp))
let across = vecmax(abs(v(xunit.sp) - v(xunit.sn)))
echo "peak_p_v = $&peak_p peak_n_v = $&peak_n least_p_v = $&least_p across_v = $&across"
echo "sizing: done"
.endc
.end
