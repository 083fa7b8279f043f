* tune: corner frequency over the rated I_BIAS range and impedance at IN
.include benches/options.spice
.include benches/synapse/synapse_bias.spice

.param input_mean = 10n
.csparam input_target = {input_mean}
.param tune_steps = 12
.csparam tune_steps = {tune_steps}
.csparam supply = {vdd}

* SUPPLIES
Vdd vdd 0 {vdd}
Vpp vpp 0 {vdd - vpp_offset}
Vsource source 0 {vdd}

* CELL
Xsynapse vdd vpp 0 in out ibias synapse
Ib ibias 0 dc {lowest_a}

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
let peaking = 0
* SWEEP OF THE RATED RANGE
let biases = lowest_a * (highest_a / lowest_a) ^ (vector(tune_steps + 1) / tune_steps)
let corners = biases * 0
let step = 0
while step le tune_steps
  alter Ib dc = biases[step]
  .include benches/synapse/corner.spice
  let corners[step] = fc
  let peaking = (in_peaking_db gt peaking) ? in_peaking_db : peaking
  let step = step + 1
end
* FIGURES
setplot const
let fc_low = corners[0]
let fc_high = corners[tune_steps]
echo "fc_low_hz = $&fc_low"
echo "fc_high_hz = $&fc_high"
echo "in_peaking_db = $&peaking"
echo "in_min_v = $&in_min_v"
* CORNERS FOR THE PREDICTION
setplot new
let bias_a = const.biases
let fc_hz = const.corners
setscale bias_a
set wr_vecnames
set wr_singlescale
wrdata tune_corners.txt fc_hz
.endc
.end
