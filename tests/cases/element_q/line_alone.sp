* Channel line alone
.include header.inc
.include line.inc

.csparam signal_frequency = {signal_frequency}

vplate plate 0 dc 0 ac 1
xline plate 0 channel_line resistance={line_resistance} capacitance={line_capacitance}

.control
* Hold ngspice to one thread, because the runs share the cores
set num_threads=1
set noaskquit
ac lin 1 $&signal_frequency $&signal_frequency
let y = -i(vplate)
let q = imag(y) / real(y)
let c = imag(y) / (2 * pi * signal_frequency)
echo "line_q = $&q"
echo "line_c_f = $&c"
echo "sizing: done"
.endc
.end
