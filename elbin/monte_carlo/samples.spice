* {{title}}
{{models}}
.temp {{temp}}
.include {{root}}/benches/options.spice
.include {{root}}/benches/synapse/synapse_bias.spice
.include {{cell}}

.param vdd = {{vdd}}
.param vpp_offset = {{vpp_offset}}
.param input_mean = {{input_mean}}
.param modulation = {{modulation}}
.param signal_hz = {{frequency}}
.csparam input_target = {input_mean}
.csparam modulation = {modulation}
.csparam signal_hz = {signal_hz}
.csparam thd_last = {{thd_last}}

* SUPPLIES
Vdd vdd 0 {vdd}
Vpp vpp 0 {vdd - vpp_offset}
Vsource source 0 {vdd}

* CELL
Xsynapse vdd vpp 0 in out ibias synapse
Ib ibias 0 dc {setting_a}

* INPUT SINK
Isrc source sink_gate dc {input_mean} ac 1 sin({input_mean} {modulation * input_mean} {signal_hz})
XMsink_reference sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 W={sink_w} L={sink_l}
XMsink sink_drain sink_gate 0 0 sky130_fd_pr__nfet_01v8 W={sink_w} L={sink_l}
Vin in sink_drain 0

* OUTPUT LOAD
Vout out load 0
XMload load load 0 0 sky130_fd_pr__nfet_01v8 W={sink_w} L={sink_l}

.control
set wr_singlescale
set wr_vecnames
foreach seed {{seeds}}
{{draw}}
  .include {{root}}/benches/synapse/input_trim.spice
  let gain = i(vout) / i(vin)
  let in_v = v(in)
  let input = i(vin)
  wrdata op_{$seed}.txt gain in_v input
  {{ac}}
  let gain = mag(i(vout) / i(vin))
  wrdata ac_{$seed}.txt gain
  if $seed le thd_last
    let sine_offset = trim_reference
    let sine_amplitude = modulation * trim_reference
    alter @isrc[sin] = [ $&sine_offset $&sine_amplitude $&signal_hz ]
    tran {{step}} {{stop}} 0 {{step}}
    linearize i(vout)
    write thd_{$seed}.raw i(vout)
  end
  destroy all
end
.endc
.end
