* noise: 1/f knee of the output current noise at the 100 Hz setting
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
Hsense sense 0 Vout 1

.control
let in_min_v = supply
* 100 HZ SETTING
.include benches/synapse/corner_search.spice
* OUTPUT NOISE CURRENT
* Hsense gives the current through Vout as a voltage on 1 ohm; a summary point count of 1
* keeps each device's 1/f and white contributions for the knee.
noise v(sense) Isrc dec 20 10m 10meg 1
setplot previous
write noise.raw
echo "in_min_v = $&in_min_v"
.endc
.end
