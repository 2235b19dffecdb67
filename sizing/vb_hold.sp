* VB against the tank swing and a code step
* The written core with its tank nodes driven at 0.475 V peak a node and 10 GHz, plus 0.1 V at
* 20 GHz common to both. First at code 0 from its operating point, where VB and the switch nodes
* of an off MSB unit are read over the last 2 ns of 4 ns; then from code 7, stepping to code 0 at
* 2 ns, where VB is read at its lowest and at the end of 60 ns.
.include header.inc
.include core.inc

vsupply vdd 0 {vdd}
vtune tune 0 {vdd / 2}
* Bits high until 2 ns, at a level that the second run sets to VDD
.param code_high = 0
vbit0 b0 0 pwl(0 {code_high} 2n {code_high} 2.05n 0)
vbit1 b1 0 pwl(0 {code_high} 2n {code_high} 2.05n 0)
vbit2 b2 0 pwl(0 {code_high} 2n {code_high} 2.05n 0)
ibias ibias 0 100u
vlct lct 0 {vtank}
vlp lp lp_common sin(0 0.475 10g)
vlp_common lp_common 0 sin({vtank} 0.1 20g)
vln ln ln_common sin(0 -0.475 10g)
vln_common ln_common 0 sin({vtank} 0.1 20g)
xcore vdd 0 ibias b0 b1 b2 tune lp ln lct quelt_vco_core

.control
* Hold ngspice to one thread, because the runs share the cores
set num_threads=1
set noaskquit
echo "vb_hold: VB of the written core against the tank swing and a code step"
let supply = @vsupply[dc]

* Code 0 held
tran 2p 4n 0 2p
let across = abs(v(xcore.xbank.xu1.sp) - v(xcore.xbank.xu1.sn))
meas tran vb_mean avg v(xcore.vb) from=2n to=4n
meas tran vb_ripple pp v(xcore.vb) from=2n to=4n
meas tran sp_peak max v(xcore.xbank.xu1.sp) from=2n to=4n
meas tran sn_peak max v(xcore.xbank.xu1.sn) from=2n to=4n
meas tran across_peak max across from=2n to=4n
echo "vb_steady_v = $&vb_mean ripple_v = $&vb_ripple sp_peak_v = $&sp_peak sn_peak_v = $&sn_peak across_peak_v = $&across_peak"

* Code 7 stepping to code 0 at 2 ns
alterparam code_high = $&supply
reset
tran 2p 60n 0 2p
meas tran vb_before avg v(xcore.vb) from=1n to=2n
meas tran vb_least min v(xcore.vb) from=2n to=60n
meas tran vb_end avg v(xcore.vb) from=58n to=60n
echo "vb_step_v = $&vb_before least_v = $&vb_least end_v = $&vb_end"
echo "sizing: done"
.endc
.end
