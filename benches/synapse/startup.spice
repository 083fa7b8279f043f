* synapse start-up at the lowest rated bias from V0 and V1 at VSS and at VDD
.include benches/options.spice
.include benches/synapse/synapse_bias.spice

.param input_a=10e-9
.param ramp_s=10e-6 stop_s=2 step_s=1e-3
.param start_v=0
.csparam supply_v={vdd}

* The two starts are compared far closer than the default reltol of 1e-3.
.option reltol=1e-5

* SUPPLIES
Vdd vdd 0 pwl(0 0 {ramp_s} {vdd})
Vpp vpp 0 pwl(0 0 {ramp_s} {vdd - vpp_offset})
Vss vss 0 0

Xsynapse vdd vpp vss in out ibias synapse
* V0 and V1 start at start_v while the supplies are still at 0 V.
.ic v(xsynapse.v0)={start_v} v(xsynapse.v1)={start_v}

* BIAS SINK
* An ideal sink would pull IBIAS far below VSS while VDD is still low.
Vreference reference 0 {vdd}
Ireference reference bias_gate {lowest_a}
XMbias_diode bias_gate bias_gate 0 0 sky130_fd_pr__nfet_01v8 W={sink_w} L={sink_l}
XMbias ibias bias_gate 0 0 sky130_fd_pr__nfet_01v8 W={sink_w} L={sink_l}

* INPUT SINK
Vsource source 0 {vdd}
Isource source sink_gate {input_a}
XMsink_diode sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 W={sink_w} L={sink_l}
XMsink in sink_gate 0 0 sky130_fd_pr__nfet_01v8 W={sink_w} L={sink_l}

* OUTPUT LOAD
Vout out load 0
XMload load load 0 0 sky130_fd_pr__nfet_01v8 W={sink_w} L={sink_l}

.tran {step_s} {stop_s} 0 {step_s}

.control
run
write startup_vss.raw i(vout) v(in) v(xsynapse.v0) v(xsynapse.v1)
alterparam start_v=$&supply_v
reset
run
write startup_vdd.raw i(vout) v(in) v(xsynapse.v0) v(xsynapse.v1)
.endc
.end
