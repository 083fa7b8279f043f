* a 0 V source on IN that also carries an AC stimulus
.include benches/options.spice
Vdd vdd 0 1.5
Vpp vpp 0 1
Xsynapse vdd vpp 0 in out ibias synapse
Ib ibias 0 dc 5n
Vin in sink_drain dc 0 ac 1
XMsink sink_drain sink_drain 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2
Vout out 0 0.5
.end
