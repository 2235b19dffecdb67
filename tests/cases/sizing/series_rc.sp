* Series R and C for the equation 2 test
* 5 ohm in series with 50 fF, so A = 1 / (4 pi^2 R C) = 101.32 GHz.
vdrive drive 0 dc 0 ac 1
rseries drive middle 5
cseries middle 0 50f
.control
set noaskquit
set wr_singlescale
set wr_vecnames
ac lin 91 2g 20g
let g = real(-i(vdrive))
let b = imag(-i(vdrive))
wrdata series_rc.txt g b
echo "sizing: done"
.endc
.end
