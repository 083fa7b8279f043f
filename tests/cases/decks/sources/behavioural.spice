* behavioural current source on IN, and a driven source at OUT that is allowed
.include benches/options.spice
Vdd vdd 0 1.5
Vpp vpp 0 1
Xsynapse vdd vpp 0 in out ibias synapse
Ib ibias 0 dc 5n
Bsink in 0 i = 10n * (1 + 0.5 * sin(2 * pi * 100 * time))
Vout out 0 dc 0.5
.end
