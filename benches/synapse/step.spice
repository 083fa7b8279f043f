* synapse input step of 5 nA to 75 nA and back at the 100 Hz setting and the highest rated bias
.include benches/options.spice
.include benches/synapse/synapse_bias.spice

.param target_hz=100
.param low_a=5e-9 high_a=75e-9
.param up_s=2e-3 down_s=12e-3 stop_s=22e-3 edge_s=1e-6 step_s=5e-6
.csparam search_target={target_hz}
.csparam supply={vdd}
.csparam step_s={step_s}
.csparam stop_s={stop_s}
.csparam low_a={low_a}
.csparam high_a={high_a}
.csparam up_s={up_s}
.csparam down_s={down_s}
.csparam edge_s={edge_s}
.csparam low_from_s={up_s / 2}
.csparam high_from_s={(up_s + down_s) / 2}

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vpp vpp 0 {vdd - vpp_offset}
Vss vss 0 0
Vsource source 0 {vdd}
Ib ibias 0 dc {setting_a}

Xsynapse vdd vpp vss in out ibias synapse

* INPUT SINK
Isrc source sink_gate dc {low_a} ac 1 pwl(0 {low_a} {up_s} {low_a} {up_s + edge_s} {high_a}
+ {down_s} {high_a} {down_s + edge_s} {low_a} {stop_s} {low_a})
XMsink_diode sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 W={sink_w} L={sink_l}
XMsink sink_drain sink_gate 0 0 sky130_fd_pr__nfet_01v8 W={sink_w} L={sink_l}
Vin in sink_drain 0

* OUTPUT LOAD
Vout out load 0
XMload load load 0 0 sky130_fd_pr__nfet_01v8 W={sink_w} L={sink_l}

.control
let in_min_v = supply
let input_target = low_a
* 100 HZ SETTING
.include benches/synapse/corner_search.spice
set step_run = setting
.include benches/synapse/step_run.spice
* HIGHEST RATED BIAS
setplot const
alter Ib dc = highest_a
set step_run = highest
.include benches/synapse/step_run.spice
.endc
.end
