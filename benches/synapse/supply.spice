* supply: current from VDD and VPP at the 100 Hz setting
.include benches/options.spice
.include benches/synapse/synapse_bias.spice

.param target_hz = 100
.param input_mean = 10n
.csparam input_target = {input_mean}
.csparam search_target = {target_hz}
.csparam supply = {vdd}

* SUPPLIES
Vdd vdd 0 {vdd}
Vpp vpp 0 {vdd - vpp_offset}
Vsource source 0 {vdd}

* CELL
Xsynapse vdd vpp 0 in out ibias synapse
Ib ibias 0 dc {setting_a}

* INPUT SINK
Isrc source sink_gate dc {input_mean} ac 1
XMsink_reference sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 W={sink_w} L={sink_l}
XMsink sink_drain sink_gate 0 0 sky130_fd_pr__nfet_01v8 W={sink_w} L={sink_l}
Vin in sink_drain 0

* OUTPUT LOAD
Vout out load 0
XMload load load 0 0 sky130_fd_pr__nfet_01v8 W={sink_w} L={sink_l}

.control
let in_min_v = supply
* 100 HZ SETTING
.include benches/synapse/corner_search.spice
* CURRENT AT THE SETTING
op
let idd = -(i(vdd) + i(vpp)) * 1e9
let in_now = v(in)
let in_min_v = (in_now lt in_min_v) ? in_now : in_min_v
echo "idd_na = $&idd"
echo "in_min_v = $&in_min_v"
.endc
.end
