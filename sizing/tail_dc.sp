* Top mirror against the centre tap
* IBIAS sinks the reference current and the output is swept over the centre tap's range,
* which gives the tail current that the pair sees at each tap level.
.include header.inc
.include mirror.inc

vsupply vdd 0 {vdd}
ibias ibias 0 100u
vout out 0 0.6
xmirror vdd ibias out 0 quelt_pmirror

.control
* Hold ngspice to one thread, because the runs share the cores
set num_threads=1
set noaskquit
set wr_singlescale
set wr_vecnames
echo "tail: mirror output against the centre tap"
dc vout 0.3 0.9 0.01
let tap_v = v(out)
let tail_a = i(vout)
let supply_a = -i(vsupply)
wrdata tail.txt tail_a supply_a
echo "sizing: done"
.endc
.end
