* neuron rest current with each bias at 1 nA, and energy per spike at 10 nA, biases of the rate rows
.include benches/options.spice
.include benches/neuron/neuron_bias.spice
.option method=gear
.param period_bound=20m
.csparam stop={2.2 * period_bound}

* SUPPLIES AND BIASES
Vdd vdd 0 {vdd}
Vsource source 0 {vdd}
Iin source in dc 0
Ileak ileak 0 dc {rest_bias}
Irefr irefr 0 dc {rest_bias}
Ithr ithr 0 dc {rest_bias}

Xneuron vdd 0 in spike ileak irefr ithr neuron
Cload spike 0 {spike_load}
.ic v(xneuron.vm)=0

* REST
.control
op
let rest_na = -i(vdd) * 1e9
echo "rest_na = $&rest_na"
setplot const

* FIRING AT 10 NA
alter Iin dc = 10n
alter Ileak dc = leak_lowest
alter Irefr dc = refractory_highest
alter Ithr dc = threshold_bias
tran 20u $&stop
write power.raw v(spike) i(vdd)
.endc
.end
