* neuron refractory period at the highest and the lowest refractory bias, 75 nA in
.include benches/options.spice
.include benches/neuron/neuron_bias.spice
.option method=gear
.param refractory_input=75n
.param short_stop=6m long_stop=250m
.csparam short_stop={short_stop}
.csparam long_stop={long_stop}

* SUPPLIES AND BIASES
Vdd vdd 0 {vdd}
Vsource source 0 {vdd}
Iin source in dc {refractory_input}
Ileak ileak 0 dc {leak_lowest}
Irefr irefr 0 dc {refractory_highest}
Ithr ithr 0 dc {threshold_bias}

Xneuron vdd 0 in spike ileak irefr ithr neuron
Cload spike 0 {spike_load}
.ic v(xneuron.vm)=0

.control
tran 2u $&short_stop
write refractory_short.raw v(spike) v(xneuron.vm)
setplot const
alter Irefr dc = refractory_lowest
tran 20u $&long_stop
write refractory_long.raw v(spike) v(xneuron.vm)
.endc
.end
