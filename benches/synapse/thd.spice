* synapse harmonic distortion at the 100 Hz setting
.include benches/options.spice
.include benches/synapse/synapse_bias.spice

.param target_hz=100
.param input_a=10e-9 modulation=0.5 signal_hz=100
.param periods=12 step_s=10e-6
.csparam search_target={target_hz}
.csparam input_target={input_a}
.csparam modulation={modulation}
.csparam signal_hz={signal_hz}
.csparam mean_from_s={(periods - 8) / signal_hz}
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
.include benches/synapse/corner_search.spice
* SINE AT THE CORNER
* The trimmed reference of the search's last point scales the whole sine. The mean input is
* taken over the last eight periods, which the post analyses.
setplot const
let sine_offset = trim_reference
let sine_amplitude = modulation * trim_reference
alter @isrc[sin] = [ $&sine_offset $&sine_amplitude $&signal_hz ]
tran $&step_s $&stop_s 0 $&step_s
meas tran sine_mean avg i(vin) from=$&mean_from_s to=$&stop_s
let input_na = 1e9 * sine_mean
let input_stated_na = 1e9 * input_target
echo "input_na = $&input_na"
echo "input_stated_na = $&input_stated_na"
linearize i(vout) v(in)
write thd.raw i(vout) v(in)
.endc
.end
