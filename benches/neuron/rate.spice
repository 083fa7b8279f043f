* neuron rate at 10 nA and its linearity from 2.5 nA to 75 nA at the shortest period
.include benches/options.spice
.include benches/neuron/neuron_bias.spice
.option method=gear
.param period_bound=20m
.csparam period_bound={period_bound}
.csparam sample_run={MC_MM_SWITCH}

* SUPPLIES AND BIASES
Vdd vdd 0 {vdd}
Vsource source 0 {vdd}
Iin source in dc 10n
Ileak ileak 0 dc {leak_lowest}
Irefr irefr 0 dc {refractory_highest}
Ithr ithr 0 dc {threshold_bias}

Xneuron vdd 0 in spike ileak irefr ithr neuron
Cload spike 0 {spike_load}
.ic v(xneuron.vm)=0

* A run from a reset membrane lasts 2.2 periods at the slowest rate the rows allow, so two
* spikes fit. Mismatch samples are read at 10 nA alone.
.control
set inputs = ( 10 2.5 30 75 )
if sample_run
  set inputs = ( 10 )
end
foreach input $inputs
  alter Iin dc = $input * 1e-9
  let stop = 2.2 * period_bound * 10 / $input
  tran 20u $&stop
  write rate_{$input}.raw v(spike) v(in)
  setplot const
end
.endc
.end
