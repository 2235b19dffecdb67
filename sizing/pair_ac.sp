* Drawn pair at its bias
* The pair cell on the tank inductor model with the top mirror feeding the centre tap gives
* the gate-source voltage; a copy held at that voltage gives the differential admittance.
.include header.inc
.include inductor.inc
.include mirror.inc
.include pair.inc

ibias ibias 0 100u
xmirror vdd ibias lct 0 quelt_pmirror
vsupply vdd 0 {vdd}
xinductor lp ln lct tank_inductor
xpair lp ln 0 quelt_ccpair

* Copy for the admittance
vlp lpa 0 dc 0.6 ac 0.5
vln lna 0 dc 0.6 ac -0.5
xcopy lpa lna 0 quelt_ccpair

.control
* Hold ngspice to one thread, because the runs share the cores
set num_threads=1
set noaskquit
set wr_singlescale
set wr_vecnames
echo "pair: operating point and admittance of the pair cell"
op
let vgs = v(lp)
let supply = -i(vsupply)
set vgs_text = "$&vgs"
echo "pair_vgs = $vgs_text pair_supply_a = $&supply"

* Hold the copy at that voltage
alter vlp dc = $vgs_text
alter vln dc = $vgs_text
ac lin 91 2g 20g
let vgs_v = real(frequency) * 0 + $vgs_text
let g = real(i(vln) - i(vlp)) / 2
let b = imag(i(vln) - i(vlp)) / 2
wrdata pair_cell.txt vgs_v g b
echo "sizing: done"
.endc
.end
