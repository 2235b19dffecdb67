* Tank inductor Q sweep
.include ../../benches/models/tank_inductor.spice
xinductor lp 0 lct tank_inductor
rfloat lct 0 1g
vdrive lp 0 dc 0 ac 1

.control
set noaskquit
ac lin 41 8g 12g
let z = -1 / i(vdrive)
let q = imag(z) / real(z)
let rp = mag(z) ^ 2 / real(z)
wrdata tank_inductor_q.txt q rp
.endc
.end
