* headroom: IN at the highest input and the highest rated I_BIAS
.include benches/options.spice
.include benches/synapse/synapse_bias.spice

.param input_highest = 75n
.csparam input_target = {input_highest}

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
.include benches/synapse/input_trim.spice
let in_min_v = v(in)
echo "in_min_v = $&in_min_v"
.endc
.end
