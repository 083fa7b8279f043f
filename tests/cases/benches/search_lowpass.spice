* behavioural lowpass whose corner follows I_BIAS, for the corner search of the benches
.include benches/options.spice

.param lowest_a = 100p
.param highest_a = 59n
.param setting_a = 5n
.param target_hz = 100
.param corner_scale = 20
.param exponent = 1.5
.param bend_a = 10n
.csparam lowest_a = {lowest_a}
.csparam highest_a = {highest_a}
.csparam setting_a = {setting_a}
.csparam search_target = {target_hz}
* fc = corner_scale (I_BIAS / 1 nA)^exponent / sqrt(1 + I_BIAS / bend_a)
.func corner(bias) {corner_scale * pwr(bias / 1n, exponent) / sqrt(1 + bias / bend_a)}

* BIAS
Ib 0 bias dc {setting_a}
Rbias bias 0 1

* INPUT
Isrc 0 source dc 10n ac 1
Vin source in 0
Rin in 0 1

* LOWPASS
Bin 0 state i = v(in)
Bleak state 0 i = v(state) * 2 * pi * corner(v(bias))
Cstate state 0 1
* keeps the operating point regular while v(bias) starts from zero
Rstate state 0 1e12
Bout 0 out i = v(state) * 2 * pi * corner(v(bias))
Vout out 0 0

.control
let in_min_v = 1
.include benches/synapse/corner_search.spice
echo "search_bias = $&search_bias"
echo "search_steps = $&search_steps"
echo "fc = $&fc"
.endc
.end
