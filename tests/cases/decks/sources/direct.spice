* input sunk by an ideal current source on IN
.include benches/options.spice
Vdd vdd 0 1.5
Vpp vpp 0 1
Xsynapse vdd vpp 0 in out ibias synapse
Ib ibias 0 dc 5n
Isrc in 0 dc 10n ac 1
Vout out 0 0.5
.end
