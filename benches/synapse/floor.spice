* floor: corner and passband gain at the lowest rated I_BIAS
.include benches/options.spice
.include benches/synapse/synapse_bias.spice

.param input_mean = 10n
.csparam input_target = {input_mean}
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
.include benches/synapse/corner.spice
echo "fc_hz = $&fc"
echo "gain = $&passband_gain"
echo "in_peaking_db = $&in_peaking_db"
echo "in_min_v = $&in_min_v"
.endc
.end
