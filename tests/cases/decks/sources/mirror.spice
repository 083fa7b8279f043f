* input sunk through the nfet mirror, as the benches do
.include benches/options.spice
.include sink.spice
Vdd vdd 0 1.5
Vpp vpp 0 1
Xsynapse vdd vpp 0 in out ibias synapse
Ib ibias 0 dc 5n
Isrc vdd sink_gate dc 10n ac 1
Vin in sink_drain 0
Vout out load 0
.control
op
.endc
.end
