* synapse input step of 5 nA to 75 nA and back at the 100 Hz setting and the highest rated bias
.include benches/options.spice

.param setting_a=4.886e-9 highest_a=5.9e-8
.param low_a=5e-9 high_a=75e-9
.param up_s=2e-3 down_s=12e-3 stop_s=22e-3 edge_s=1e-6 step_s=5e-6
.param sink_w=4 sink_l=2
.csparam highest_a={highest_a}

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vpp vpp 0 {vdd - vpp_offset}
Vss vss 0 0
Ib ibias 0 {setting_a}

Xsynapse vdd vpp vss in out ibias synapse

* INPUT SINK
Vsource source 0 {vdd}
Isource source sink_gate dc {low_a} pwl(0 {low_a} {up_s} {low_a} {up_s + edge_s} {high_a}
+ {down_s} {high_a} {down_s + edge_s} {low_a} {stop_s} {low_a})
XMsink_diode sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 W={sink_w} L={sink_l}
XMsink in sink_gate 0 0 sky130_fd_pr__nfet_01v8 W={sink_w} L={sink_l}

* OUTPUT LOAD
Vout out load 0
XMload load load 0 0 sky130_fd_pr__nfet_01v8 W={sink_w} L={sink_l}

.tran {step_s} {stop_s} 0 {step_s}

.control
run
write step_setting.raw i(vsource) i(vout) v(in)
alter Ib dc=$&highest_a
run
write step_highest.raw i(vsource) i(vout) v(in)
.endc
.end
