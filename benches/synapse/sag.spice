* sag: corner at the 100 Hz setting of the corner's VDD as VDD rises to 1.95 V
.include benches/options.spice
.include benches/synapse/synapse_bias.spice

.param target_hz = 100
.param input_mean = 10n
.param vdd_highest = 1.95
.param sag_steps = 3
.csparam search_target = {target_hz}
.csparam input_target = {input_mean}
.csparam supply = {vdd}
.csparam vdd_highest = {vdd_highest}
.csparam vpp_offset = {vpp_offset}
.csparam sag_steps = {sag_steps}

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
* 100 HZ SETTING AT THE CORNER'S VDD
.include benches/synapse/corner_search.spice
setplot const
let sag_start = fc
let shift = 0
* SUPPLY RAISED AT THE SAME BIAS
let sag_step = 1
while sag_step le sag_steps
  setplot const
  let sag_vdd = supply + (vdd_highest - supply) * sag_step / sag_steps
  let sag_vpp = sag_vdd - vpp_offset
  alter Vdd dc = sag_vdd
  alter Vpp dc = sag_vpp
  alter Vsource dc = sag_vdd
  .include benches/synapse/corner.spice
  let sag_change = 100 * abs(fc / sag_start - 1)
  let shift = (sag_change gt shift) ? sag_change : shift
  echo "sag: $&sag_vdd V, corner $&fc Hz"
  let sag_step = sag_step + 1
end
setplot const
echo "fc_start_hz = $&sag_start"
echo "fc_highest_vdd_hz = $&fc"
echo "shift_pct = $&shift"
echo "in_min_v = $&in_min_v"
.endc
.end
