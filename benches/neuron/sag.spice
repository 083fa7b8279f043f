* neuron rate at 10 nA as VDD rises from the corner's VDD to 1.95 V, shortest period
.include benches/options.spice
.include benches/neuron/neuron_bias.spice
.option method=gear
.param period_bound=20m sag_refractory={refractory_highest}
.param sag_top=1.95
.csparam stop={2.2 * period_bound}
.csparam supply={vdd}
.csparam sag_top={sag_top}

* SUPPLIES AND BIASES
Vdd vdd 0 {vdd}
Vsource source 0 {vdd}
Iin source in dc 10n
Ileak ileak 0 dc {leak_lowest}
Irefr irefr 0 dc {sag_refractory}
Ithr ithr 0 dc {threshold_bias}

Xneuron vdd 0 in spike ileak irefr ithr neuron
Cload spike 0 {spike_load}
.ic v(xneuron.vm)=0

.control
let step = (sag_top - supply) / 2
foreach level 0 1 2
  setplot const
  let supply_now = supply + $level * step
  alter Vdd dc = $&supply_now
  alter Vsource dc = $&supply_now
  tran 20u $&stop
  write sag_{$level}.raw v(spike)
end
.endc
.end
