* Tank in steady oscillation
* The pair cell and the top mirror on the tank inductor model, with the rest of the tank as one
* capacitance and one resistance across LP and LN at the case's frequency. A kick of about half
* the swing starts it, and the centre tap's mean level, the supply current and the swing are
* read over the last 4 ns.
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
tran 1p 12n 0 2p
let across = v(lp) - v(ln)
meas tran tap_v avg v(lct) from=8n to=12n
meas tran supply_a avg i(vsupply) from=8n to=12n
meas tran high_v max across from=8n to=12n
meas tran low_v min across from=8n to=12n
meas tran early_high max across from=4n to=8n
meas tran first_rise when across=0 rise=1 from=8n
meas tran last_rise when across=0 rise=21 from=8n
let swing = high_v - low_v
let early = 2 * early_high
let current = -supply_a
let frequency = 20 / (last_rise - first_rise)
echo "oscillation_tap_v = $&tap_v oscillation_supply_a = $&current oscillation_swing_vpp = $&swing oscillation_early_vpp = $&early oscillation_frequency_hz = $&frequency"
echo "sizing: done"
.endc
.end
