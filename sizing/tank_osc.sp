* Tank in steady oscillation
* The pair cell and the top mirror on the tank inductor model, with the rest of the tank as one
* capacitance and one resistance across LP and LN at the case's frequency. A kick of about half
* the swing starts it. The mirror's gate settles for about 15 ns after the tank has grown, so the
* centre tap's mean level, the supply current and the swing are read from 20 ns to 24 ns, and the
* supply current from 16 ns to 20 ns shows how far it still drifts.
.include header.inc
.include inductor.inc
.include mirror.inc
.include pair.inc
.include tank.inc

ibias ibias 0 100u
xmirror vdd ibias lct 0 quelt_pmirror
vsupply vdd 0 {vdd}
xinductor lp ln lct tank_inductor
xpair lp ln 0 quelt_ccpair
crest lp ln {rest_c}
rrest lp ln {rest_r}
.ic v(lp)={vtank + 0.25} v(ln)={vtank - 0.25}

.control
* Hold ngspice to one thread, because the runs share the cores
set num_threads=1
set noaskquit
echo "oscillation: centre tap and supply current in steady oscillation"
tran 1p 24n 0 2p
let across = v(lp) - v(ln)
meas tran tap_v avg v(lct) from=20n to=24n
meas tran supply_a avg i(vsupply) from=20n to=24n
meas tran before_a avg i(vsupply) from=16n to=20n
meas tran high_v max across from=20n to=24n
meas tran low_v min across from=20n to=24n
meas tran first_rise when across=0 rise=1 from=20n
meas tran last_rise when across=0 rise=21 from=20n
let swing = high_v - low_v
let current = -supply_a
let drift = abs(supply_a / before_a - 1)
let frequency = 20 / (last_rise - first_rise)
echo "oscillation_tap_v = $&tap_v oscillation_supply_a = $&current oscillation_drift = $&drift oscillation_swing_vpp = $&swing oscillation_frequency_hz = $&frequency"
echo "sizing: done"
.endc
.end
