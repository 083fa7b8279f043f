* headroom: IN at the highest input and the highest rated I_BIAS
.include benches/options.spice
.include benches/synapse_bias.spice

.param input_highest = 75n
.csparam input_highest = {input_highest}

* SUPPLIES
Vdd vdd 0 {vdd}
Vpp vpp 0 {vdd - vpp_offset}
Vsource source 0 {vdd}

* CELL
Xsynapse vdd vpp 0 in out ibias synapse
Ib ibias 0 dc {highest_a}

* INPUT SINK
Isrc source sink_gate dc {input_highest}
XMsink_reference sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 W={sink_w} L={sink_l}
XMsink sink_drain sink_gate 0 0 sky130_fd_pr__nfet_01v8 W={sink_w} L={sink_l}
Vin in sink_drain 0

* OUTPUT LOAD
Vout out load 0
XMload load load 0 0 sky130_fd_pr__nfet_01v8 W={sink_w} L={sink_l}

.control
* TRIM OF THE SINK
* At IN's low voltage the mirror's output sinks a few percent less than its
* reference, so the reference is scaled until 75 nA flows into IN.
let reference = input_highest
let trims = 0
while trims lt 4
  alter Isrc dc = reference
  op
  let reference = reference * input_highest / i(vin)
  let trims = trims + 1
end
alter Isrc dc = reference
op
let sunk = i(vin)
if abs(sunk / input_highest - 1) gt 1e-3
  echo "headroom: the sink carries $&sunk A after four trims, not $&input_highest A"
  quit 1
end
let in_min_v = v(in)
let sunk_na = 1e9 * sunk
echo "in_min_v = $&in_min_v"
echo "sunk_na = $&sunk_na"
.endc
.end
