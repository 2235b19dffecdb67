* Driver input load on the tank
* Typical corner, VCC 1.5 V: INP and INN at the tank's DC level, driven in antiphase, and the
* differential admittance at 10 GHz read as a capacitance and a parallel resistance.
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.include ../spice/quelt_vco_drv.spice

vcc vcc 0 1.5
ibd vcc ibd 100u
vp inp 0 dc 0.6 ac 0.5
vn inn 0 dc 0.6 ac 0.5 180
xdut inp inn outp outn vcc ibd 0 quelt_vco_drv
rl outp outn 100
clp outp 0 50f
cln outn 0 50f

.control
* Hold ngspice to one thread, because the runs share the cores
set num_threads=1
ac lin 1 10g 10g

* Each side sees half of the 1 V differential drive
let admittance = -i(vp) / 1
let capacitance_ff = imag(admittance) / (2 * pi * 10e9) * 1e15
let resistance_kohm = 1 / real(admittance) / 1e3
echo "drive_input: differential capacitance $&capacitance_ff fF, parallel resistance $&resistance_kohm kohm at 10 GHz"

* Hand value: coupling MIM in series with the divider MIM, halved for two sides in series
let coupling = 10.8 * 10.8 * 1.5 + 4 * 10.8 * 0.04
let divider = 8.4 * 8.4 * 1.5 + 4 * 8.4 * 0.04
let series_ff = coupling * divider / (coupling + divider) / 2
echo "drive_input: hand value without the npn13G2 input $&series_ff fF"
.endc
.end
