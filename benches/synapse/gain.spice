* gain: passband current gain at the 100 Hz setting of the sizing table
.include benches/options.spice
.include benches/synapse/synapse_bias.spice

.param input_mean = 10n
.csparam input_target = {input_mean}
.csparam gain_min = {gain_min}
.csparam gain_max = {gain_max}

* SUPPLIES
Vdd vdd 0 {vdd}
Vpp vpp 0 {vdd - vpp_offset}
Vsource source 0 {vdd}

* CELL
Xsynapse vdd vpp 0 in out ibias synapse
Ib ibias 0 dc {setting_a}

* INPUT SINK
Isrc source sink_gate dc {input_mean}
XMsink_reference sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 W={sink_w} L={sink_l}
XMsink sink_drain sink_gate 0 0 sky130_fd_pr__nfet_01v8 W={sink_w} L={sink_l}
Vin in sink_drain 0

* OUTPUT LOAD
Vout out load 0
XMload load load 0 0 sky130_fd_pr__nfet_01v8 W={sink_w} L={sink_l}

.control
.include benches/synapse/input_trim.spice
let gain = i(vout) / i(vin)
let in_window = (gain ge gain_min) * (gain le gain_max)
let in_min_v = v(in)
echo "gain = $&gain"
echo "in_window = $&in_window"
echo "in_min_v = $&in_min_v"
.endc
.end
