* synapse harmonic distortion at the 100 Hz setting
.include benches/options.spice

.param setting_a=4.886e-9
.param input_a=10e-9 modulation=0.5 signal_hz=100
.param periods=12 step_s=10e-6
.param sink_w=4 sink_l=2

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vpp vpp 0 {vdd - vpp_offset}
Vss vss 0 0
Ib ibias 0 {setting_a}

Xsynapse vdd vpp vss in out ibias synapse

* INPUT SINK
Vsource source 0 {vdd}
Isource source sink_gate dc {input_a} sin({input_a} {modulation * input_a} {signal_hz})
XMsink_diode sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 W={sink_w} L={sink_l}
XMsink in sink_gate 0 0 sky130_fd_pr__nfet_01v8 W={sink_w} L={sink_l}

* OUTPUT LOAD
Vout out load 0
XMload load load 0 0 sky130_fd_pr__nfet_01v8 W={sink_w} L={sink_l}

.tran {step_s} {periods / signal_hz} 0 {step_s}

.control
run
linearize i(Vout) v(in)
write thd.raw i(Vout) v(in)
.endc
.end
