* Noise split at the static point
* Typical corner: the pair on the stated inductor model, 4.6 mA into the centre tap,
* and 50 ohm across LP and LN so that the point stays static.
.lib cornerMOSlv.lib mos_tt
.include ../../benches/models/tank_inductor.spice
.include ../spice/quelt_ccpair.spice

vdd vdd 0 1.2
itail vdd lct 4.6m
xinductor lp ln lct tank_inductor
xpair lp ln 0 quelt_ccpair
rstatic lp ln 50
vsense sense 0 dc 0 ac 1

.control
* Hold ngspice to one thread, because the runs share the cores
set num_threads=1
set noaskquit
echo "noise split: typical corner, static point"
op
let vgs = v(lct)
echo "centre_tap_v = $&vgs"

* Measure the whole density in both bands
noise v(lp,ln) vsense dec 50 10meg 1g
setplot noise1
let total = onoise_spectrum^2
let low = (frequency ge 10e6) and (frequency le 100e6)
let high = (frequency ge 100e6) and (frequency le 1e9)
let total_low = mean(total * low) / mean(low)
let total_high = mean(total * high) / mean(high)

* Measure the pair alone with every resistor noiseless
alter @r.xinductor.r1[noisy] = 0
alter @r.xinductor.r2[noisy] = 0
alter @r.xinductor.r3[noisy] = 0
alter @rstatic[noisy] = 0
noise v(lp,ln) vsense dec 50 10meg 1g
setplot noise3
let pair = onoise_spectrum^2
let pair_low = mean(pair * noise1.low) / mean(noise1.low)
let pair_high = mean(pair * noise1.high) / mean(noise1.high)

* Compare with the series loss alone, which the inductor shorts across the band
let resistor_hand = 4 * 1.380649e-23 * 300.15 * 1.57
let resistor_low = noise1.total_low - pair_low
let share_low_pct = 100 * pair_low / noise1.total_low
let share_high_pct = 100 * pair_high / noise1.total_high
let without_pair_db = 10 * log10(noise1.total_high / (noise1.total_high - pair_high))
let doubled_pair_db = 10 * log10((noise1.total_high + 3 * pair_high) / noise1.total_high)
echo "total_low_v2hz = $&noise1.total_low total_high_v2hz = $&noise1.total_high"
echo "pair_low_v2hz = $&pair_low pair_high_v2hz = $&pair_high"
echo "resistor_low_v2hz = $&resistor_low hand_series_loss_v2hz = $&resistor_hand"
echo "pair_share_low_pct = $&share_low_pct pair_share_high_pct = $&share_high_pct"
echo "without_pair_high_db = $&without_pair_db doubled_pair_high_db = $&doubled_pair_db"
.endc
.end
