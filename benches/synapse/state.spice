* state: corner shift with the mean input at the 100 Hz setting
.include benches/options.spice
.include benches/synapse/synapse_bias.spice

.param target_hz = 100
.param input_lowest = 5n
.param input_mean = 10n
.csparam input_target = {input_mean}
.param input_doubled = 20n
.param input_highest = 50n
.csparam search_target = {target_hz}
.csparam input_lowest = {input_lowest}
.csparam input_mean = {input_mean}
.csparam input_doubled = {input_doubled}
.csparam input_highest = {input_highest}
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
* CORNER AT EACH MEAN INPUT
setplot const
let inputs = vector(4)
let inputs[0] = input_lowest
let inputs[1] = input_mean
let inputs[2] = input_doubled
let inputs[3] = input_highest
let corners = inputs * 0
let point = 0
while point lt length(inputs)
  let input_target = inputs[point]
  .include benches/synapse/corner.spice
  let corners[point] = fc
  let point = point + 1
end
* FIGURES
setplot const
let shift = 100 * (vecmax(corners) / vecmin(corners) - 1)
echo "shift_pct = $&shift"
echo "in_min_v = $&in_min_v"
.endc
.end
