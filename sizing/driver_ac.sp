* Driver input admittance
* The driver block between the tank nodes at the pair's gate-source voltage, fed from VCC and an
* ideal 100 uA into IBD and loaded by 100 ohm differential with 50 fF a side, from 2 to 20 GHz.
* The IBD pin sits at 1.02 V at most, where the benches' PMOS mirror delivers within 2 % of 100 uA.
.include header.inc
.include driver.inc

vcc vcc 0 {vcc}
ibd vcc ibd 100u
vlp lp 0 dc {vtank} ac 0.5
vln ln 0 dc {vtank} ac -0.5
xdriver lp ln outp outn vcc ibd 0 quelt_vco_drv
rload outp outn 100
cloadp outp 0 50f
cloadn outn 0 50f

.control
* Hold ngspice to one thread, because the runs share the cores
set num_threads=1
set noaskquit
set wr_singlescale
set wr_vecnames
echo "driver: input admittance across the tank"
ac lin 91 2g 20g
let g = real(i(vln) - i(vlp)) / 2
let b = imag(i(vln) - i(vlp)) / 2
wrdata driver.txt g b
echo "sizing: done"
.endc
.end
