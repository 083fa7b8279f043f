* synapse harmonic distortion at the 100 Hz setting
.include benches/options.spice
.include benches/synapse_bias.spice

.param target_hz=100
.param input_a=10e-9 modulation=0.5 signal_hz=100
.param periods=12 step_s=10e-6
.csparam search_target={target_hz}
.csparam supply={vdd}
.csparam step_s={step_s}
.csparam stop_s={periods / signal_hz}

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vpp vpp 0 {vdd - vpp_offset}
Vss vss 0 0
Vsource source 0 {vdd}
Ib ibias 0 dc {setting_a}

Xsynapse vdd vpp vss in out ibias synapse

* INPUT SINK
Isrc source sink_gate dc {input_a} ac 1 sin({input_a} {modulation * input_a} {signal_hz})
XMsink_diode sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 W={sink_w} L={sink_l}
XMsink sink_drain sink_gate 0 0 sky130_fd_pr__nfet_01v8 W={sink_w} L={sink_l}
Vin in sink_drain 0

* OUTPUT LOAD
Vout out load 0
XMload load load 0 0 sky130_fd_pr__nfet_01v8 W={sink_w} L={sink_l}

.control
let in_min_v = supply
* 100 HZ SETTING
.include benches/corner_search.spice
* SINE AT THE CORNER
setplot const
tran $&step_s $&stop_s 0 $&step_s
linearize i(vout) v(in)
write thd.raw i(vout) v(in)
.endc
.end
