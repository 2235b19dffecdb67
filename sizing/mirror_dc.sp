* Top mirror at its bias
* IBIAS sinks the reference current to VSS and OUT is held by a source. A lone unit beside
* the mirror, held at the output's bias, gives the saturation voltage and conductance of one
* unit, and a lone diode-connected unit with its share of the reference current gives V_SG.
.include header.inc
.include mirror.inc

vsupply vdd 0 {vdd}
ibias ibias 0 {iref}
vout out 0 {vdd - 0.5}
xmirror vdd ibias out 0 quelt_pmirror

* Lone unit at the output's bias
vunit unit 0 {vdd - 0.5}
xunit unit ibias vdd vdd sg13_lv_pmos w={unit_w * 1u} l={unit_l * 1u} ng={unit_ng}

* Lone diode with one reference unit's current
idiode diode 0 {iref / references}
xdiode diode diode vdd vdd sg13_lv_pmos w={unit_w * 1u} l={unit_l * 1u} ng={unit_ng}

.control
* Hold ngspice to one thread, because the runs share the cores
set num_threads=1
set noaskquit
echo "mirror: bias, output conductance, saturation and output sweep"
let supply = @vsupply[dc]
let reference = @ibias[dc]
set supply_text = "$&supply"
set reference_text = "$&reference"

* Bias with VDD - 0.5 V across the output
let held = $supply_text - 0.5
alter vout dc = $&held
alter vunit dc = $&held
op
let vsg = v(vdd) - v(ibias)
let unit_vsg = v(vdd) - v(diode)
let iout = i(vout) * 1e3
let ratio = i(vout) / $reference_text
let unit_ratio = outputs * i(vunit) / $reference_text
let unit_gout = outputs * @n.xunit.nsg13_lv_pmos[gds] * 1e3
let gm_id = @n.xunit.nsg13_lv_pmos[gm] / abs(@n.xunit.nsg13_lv_pmos[ids])
set vsg_text = "$&vsg"
set unit_vsg_text = "$&unit_vsg"
set iout_text = "$&iout"
set ratio_text = "$&ratio"
set gm_id_text = "$&gm_id"
set unit_gout_text = "$&unit_gout"
set unit_ratio_text = "$&unit_ratio"
destroy all

* Output conductance from 10 mV either side
let lower = held - 0.01
alter vout dc = $&lower
op
let low_current = i(vout)
set low_text = "$&low_current"
destroy all
let upper = held + 0.01
alter vout dc = $&upper
op
let gout = ($low_text - i(vout)) / 0.02 * 1e3
set gout_text = "$&gout"
destroy all

* Saturation margin with 0.45 V across the output
let held = $supply_text - 0.45
alter vout dc = $&held
alter vunit dc = $&held
op
let margin = 0.45 - @n.xunit.nsg13_lv_pmos[vdss]
let overdrive = v(vdd) - v(ibias) - abs(@n.xunit.nsg13_lv_pmos[vth])
set margin_text = "$&margin"
set overdrive_text = "$&overdrive"
destroy all

* Saturation margin at the top of the sweep
alter vout dc = 0.75
alter vunit dc = 0.75
op
let margin_top = $supply_text - 0.75 - @n.xunit.nsg13_lv_pmos[vdss]
set top_text = "$&margin_top"
destroy all

* Sweep the output over the centre tap's range
dc vout 0.45 0.75 0.01
let sweep = i(vout) / $reference_text
let ratio_low = vecmin(sweep)
let ratio_high = vecmax(sweep)
echo "vsg_v = $vsg_text iout_ma = $iout_text ratio = $ratio_text gm_id = $gm_id_text"
echo "ratio_low = $&ratio_low ratio_high = $&ratio_high margin_v = $margin_text margin_top_v = $top_text"
echo "gout_ms = $gout_text unit_gout_ms = $unit_gout_text unit_ratio = $unit_ratio_text"
echo "unit_vsg_v = $unit_vsg_text overdrive_v = $overdrive_text"
echo "sizing: done"
.endc
.end
