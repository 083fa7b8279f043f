* neuron spike into 20 fF at 10 nA, biases of the rate rows
.include benches/options.spice
.include benches/neuron/neuron_bias.spice
.option method=gear
.param spike_input=10n spike_stop=66m
.csparam spike_stop={spike_stop}

* SUPPLIES AND BIASES
Vdd vdd 0 {vdd}
Vsource source 0 {vdd}
Iin source in dc {spike_input}
Ileak ileak 0 dc {leak_lowest}
Irefr irefr 0 dc {refractory_highest}
Ithr ithr 0 dc {threshold_bias}

Xneuron vdd 0 in spike ileak irefr ithr neuron
Cload spike 0 {spike_load}
.ic v(xneuron.vm)=0

.control
tran 1u $&spike_stop
write spike.raw v(spike)
.endc
.end
