* synapse beside its Verilog-A view at tt, 27 C: corners over the rated range and THD at the 100 Hz setting
.control
pre_osdi $ROOT/build/veriloga/synapse.osdi
.endc
.include benches/options.spice
.include benches/synapse/synapse_bias.spice
.include build/veriloga/synapse_models.spice

.param target_hz=100
.param input_a=10e-9 modulation=0.5 signal_hz=100
.param periods=12 step_s=10e-6
.csparam search_target={target_hz}
.csparam input_target={input_a}
.csparam supply={vdd}
.csparam step_s={step_s}
.csparam stop_s={periods / signal_hz}

* SUPPLIES AND BIAS
* Fcopy gives the view the bias that the searches set on Ib.
Vdd vdd 0 {vdd}
Vpp vpp 0 {vdd - vpp_offset}
Vss vss 0 0
Vsource source 0 {vdd}
Ib ibias_source 0 dc {setting_a}
Vbias ibias ibias_source 0
Fcopy ibias_model 0 Vbias 1

* CELL AND VIEW
Xsynapse vdd vpp vss in out ibias synapse
Nmodel vdd vpp vss in_model out_model ibias_model synapse_tt_27

* INPUT SINKS
* The view's reference copies the cell's through Fsrc_model, so the trim of Isrc in the
* corner include sets both sinks and the two see the same stimulus.
Isrc source sink_reference dc {input_a} ac 1 sin({input_a} {modulation * input_a} {signal_hz})
Vreference sink_reference sink_gate 0
XMsink_diode sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 W={sink_w} L={sink_l}
XMsink sink_drain sink_gate 0 0 sky130_fd_pr__nfet_01v8 W={sink_w} L={sink_l}
Vin in sink_drain 0
Fsrc_model source sink_gate_model Vreference 1
XMsink_diode_model sink_gate_model sink_gate_model 0 0 sky130_fd_pr__nfet_01v8 W={sink_w} L={sink_l}
XMsink_model sink_drain_model sink_gate_model 0 0 sky130_fd_pr__nfet_01v8 W={sink_w} L={sink_l}
Vin_model in_model sink_drain_model 0

* OUTPUT LOADS
Vout out load 0
XMload load load 0 0 sky130_fd_pr__nfet_01v8 W={sink_w} L={sink_l}
Vout_model out_model load_model 0
XMload_model load_model load_model 0 0 sky130_fd_pr__nfet_01v8 W={sink_w} L={sink_l}

.control
let in_min_v = supply
* 100 HZ SETTING OF THE CELL
.include benches/synapse/corner_search.spice
write veriloga_setting.raw i(vin) i(vout) i(vin_model) i(vout_model)
* SINE AT THE CORNER
setplot const
tran $&step_s $&stop_s 0 $&step_s
linearize i(vout) i(vout_model)
write veriloga_sine.raw i(vout) i(vout_model)
* ENDS OF THE RATED RANGE
setplot const
alter Ib dc = lowest_a
.include benches/synapse/corner.spice
write veriloga_lowest.raw i(vin) i(vout) i(vin_model) i(vout_model)
setplot const
alter Ib dc = highest_a
.include benches/synapse/corner.spice
write veriloga_highest.raw i(vin) i(vout) i(vin_model) i(vout_model)
echo "in_min_v = $&in_min_v"
.endc
.end
