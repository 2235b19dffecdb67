* Off-state stress of a stand-in bank unit
* Fast corner, VDD 1.2 V, code 0: each tank node swings 0.475 V peak, the unit is off,
* and its switch nodes are pulled up through rppd to the bias under study.
.param switch_width=10u bias=1.2 enable=0 vdd=1.2
.lib cornerMOSlv.lib mos_ff
.lib cornerCAP.lib cap_bcs
.lib cornerRES.lib res_bcs
.temp -40

vbias bias 0 {bias}
venable enable 0 {enable}
vlp lp 0 dc 0.6 ac 0.5 sin(0.6 0.475 10g)
vln ln 0 dc 0.6 ac -0.5 sin(0.6 -0.475 10g)

* MIM top plates on the tank side
xcp lp sp cap_cmim w=7.2u l=7.2u
xcn ln sn cap_cmim w=7.2u l=7.2u

* Switch, pull-downs and pull-ups
xswitch sp enable sn 0 sg13_lv_nmos w={switch_width} l=0.13u ng=4
xdownp sp enable 0 0 sg13_lv_nmos w=0.5u l=0.13u
xdownn sn enable 0 0 sg13_lv_nmos w=0.5u l=0.13u
xupp sp bias 0 rppd w=0.5u l=20u
xupn sn bias 0 rppd w=0.5u l=20u

.control
* Hold ngspice to one thread, because the runs share the cores
set num_threads=1
set noaskquit
echo "offstate: fast corner, 10 GHz, 0.475 V peak a tank node"
foreach width 10u 40u 80u 120u
  foreach level 1.2 0.9
    alterparam switch_width = $width
    alterparam bias = $level

    * Measure the differential capacitance off and on
    alterparam enable = 0
    reset
    ac lin 1 10g 10g
    let c_off = -imag(i(vlp)) / (2 * pi * 1e10) * 1e15
    set c_off_text = "$&c_off"
    alterparam enable = 1.2
    reset
    ac lin 1 10g 10g
    let c_on = -imag(i(vlp)) / (2 * pi * 1e10) * 1e15
    set c_on_text = "$&c_on"

    * Measure the switch-node peak with the unit off
    alterparam enable = 0
    reset
    tran 1p 2n 1n
    meas tran peak_p max v(sp)
    meas tran peak_n max v(sn)
    let m = $c_on_text / $c_off_text
    let hand = $level + (1 - 1 / m) * 0.475
    echo "switch_width = $width bias_v = $level c_on_ff = $c_on_text c_off_ff = $c_off_text m = $&m vds_pulldown_peak_v = $&peak_p hand_peak_v = $&hand"
  end
end
.endc
.end
