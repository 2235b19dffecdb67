* Fine-array element Q against a distributed RC line
.include header.inc
.include line.inc

.csparam signal_frequency = {signal_frequency}
.csparam fingers = {fingers}
.csparam gate_resistance = {gate_resistance}
.csparam line_scale = {line_scale}

* RF-model element
vgate_rf gate_rf 0 dc {gate} ac 1
vtune_rf tune_rf 0 {tune}
vbulk_rf bulk_rf 0 0
xrf tune_rf gate_rf tune_rf bulk_rf sg13_lv_nmos w={width} l={length} ng={fingers} rfmode=1

* Quasi-static element
vgate_qs gate_qs 0 dc {gate} ac 1
vtune_qs tune_qs 0 {tune}
xqs tune_qs gate_qs tune_qs 0 sg13_lv_nmos w={width} l={length} ng={fingers} rfmode=0

* Line model of the element
* The control block sets these values from the measurements above, then resets.
.param channel_resistance=1k channel_capacitance=1f bulk_capacitance=1f overlap_capacitance=1f
vgate_line gate_line 0 dc 0 ac 1
vtune_line tune_line 0 0
rgate gate_line inner_line {line_scale * gate_resistance}
xline inner_line tune_line channel_line resistance={line_scale * channel_resistance} capacitance={channel_capacitance}
cbulk inner_line 0 {bulk_capacitance}
coverlap inner_line tune_line {overlap_capacitance}

.control
* Hold ngspice to one thread, because the runs share the cores
set num_threads=1
set noaskquit
echo "element_q: operating point"

* Read the quasi-static operating point
op
let gds = @n.xqs.nsg13_lv_nmos[gds]
let gds_rf = @n.xrf.nsg13_lv_nmos[gds]
let overlap = @n.xrf.nsg13_lv_nmos[cgsol] + @n.xrf.nsg13_lv_nmos[cgdol]
let gate_model = @n.xrf.nsg13_lv_nmos[lp_rg] / fingers
let channel_qs = @n.xqs.nsg13_lv_nmos[cgs] + @n.xqs.nsg13_lv_nmos[cgd]
let bulk_qs = @n.xqs.nsg13_lv_nmos[cgb]
let overlap_qs = @n.xqs.nsg13_lv_nmos[cgsol] + @n.xqs.nsg13_lv_nmos[cgdol]
let resistance = 1 / gds
set gds_text = "$&gds"
set gds_rf_text = "$&gds_rf"
set overlap_text = "$&overlap"
set gate_model_text = "$&gate_model"
set resistance_text = "$&resistance"
set channel_qs_text = "$&channel_qs"
set bulk_qs_text = "$&bulk_qs"
set overlap_qs_text = "$&overlap_qs"

* Split the RF card's capacitance at 1 MHz
* The card's operating-point capacitances leave out the charge held on its NQS nodes, so the
* split is measured from the terminal currents, where the element is quasi-static.
echo "element_q: quasi-static split at 1 MHz"
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let channel = imag(i(vtune_rf)) / omega - $overlap_text
let bulk = imag(i(vbulk_rf)) / omega
set channel_text = "$&channel"
set bulk_text = "$&bulk"

* Measure the RF model and the quasi-static card
echo "element_q: elements at the signal frequency"
ac lin 1 $&signal_frequency $&signal_frequency
let omega = 2 * pi * signal_frequency
let y_rf = -i(vgate_rf)
let c_rf = imag(y_rf) / omega
let q_rf = imag(y_rf) / real(y_rf)
let r_rf = real(1 / y_rf)
let y_qs = -i(vgate_qs)
let c_qs = imag(y_qs) / omega
let q_qs = imag(y_qs) / real(y_qs)
set c_rf_text = "$&c_rf"
set q_rf_text = "$&q_rf"
set r_rf_text = "$&r_rf"
set c_qs_text = "$&c_qs"
set q_qs_text = "$&q_qs"

* Build the line from the quasi-static card's values
echo "element_q: line from the quasi-static card"
alterparam channel_resistance = $resistance_text
alterparam channel_capacitance = $channel_qs_text
alterparam bulk_capacitance = $bulk_qs_text
alterparam overlap_capacitance = $overlap_qs_text
reset
ac lin 1 $&signal_frequency $&signal_frequency
let y_line = -i(vgate_line)
let q_line_qs = imag(y_line) / real(y_line)
set q_line_qs_text = "$&q_line_qs"

* Build the line from the RF card's values
echo "element_q: line from the RF card"
alterparam channel_capacitance = $channel_text
alterparam bulk_capacitance = $bulk_text
alterparam overlap_capacitance = $overlap_text
reset
ac lin 1 $&signal_frequency $&signal_frequency
let omega = 2 * pi * signal_frequency
let y_line = -i(vgate_line)
let c_line = imag(y_line) / omega
let q_line = imag(y_line) / real(y_line)
let r_line = real(1 / y_line)
let ratio = $q_rf_text / q_line

* Print the figures
echo "element_gds_s = $gds_text"
echo "element_gds_rf_card_s = $gds_rf_text"
echo "element_r_channel_ohm = $resistance_text"
echo "element_r_gate_model_ohm = $gate_model_text"
echo "element_c_channel_f = $channel_text"
echo "element_c_bulk_f = $bulk_text"
echo "element_c_overlap_f = $overlap_text"
echo "element_c_channel_qs_card_f = $channel_qs_text"
echo "element_c_bulk_qs_card_f = $bulk_qs_text"
echo "element_c_overlap_qs_card_f = $overlap_qs_text"
echo "element_c_rf_f = $c_rf_text"
echo "element_q_rf = $q_rf_text"
echo "element_r_rf_ohm = $r_rf_text"
echo "element_c_line_f = $&c_line"
echo "element_q_line = $&q_line"
echo "element_r_line_ohm = $&r_line"
echo "element_q_ratio = $&ratio"
echo "element_c_qs_card_f = $c_qs_text"
echo "element_q_qs_card = $q_qs_text"
echo "element_q_line_qs_card = $q_line_qs_text"
echo "sizing: done"
.endc
.end
