* neuron rheobase at the lowest and the highest leak bias, by bisection on the operating point
.include benches/options.spice
.include benches/neuron/neuron_bias.spice
.csparam supply={vdd}

* SUPPLIES AND BIASES
Vdd vdd 0 {vdd}
Vsource source 0 {vdd}
Iin source in dc 0
Ileak ileak 0 dc {leak_lowest}
Irefr irefr 0 dc {refractory_highest}
Ithr ithr 0 dc {threshold_bias}

Xneuron vdd 0 in spike ileak irefr ithr neuron
Cload spike 0 {spike_load}

* A neuron that fires has no operating point below its threshold, so its SPIKE settles high.
* Each tested input is echoed for the post, which judges the bracket.
.control
foreach setting 0 1
  setplot const
  let leak_setting = leak_lowest
  set setting_name = lowest
  if $setting eq 1
    let leak_setting = leak_highest
    set setting_name = highest
  end
  let bisect_low = leak_setting / 10
  let bisect_high = leak_setting * 100
  alter Ileak dc = $&leak_setting
  let bisect_step = 0
  while bisect_step lt 16
    let bisect_input = sqrt(bisect_low * bisect_high)
    alter Iin dc = $&bisect_input
    op
    let spike_now = v(spike)
    set spike_text = $&spike_now
    setplot const
    let spike_now = $spike_text
    echo "rheobase point $setting_name $&bisect_input $&spike_now"
    if spike_now gt supply / 2
      let bisect_high = bisect_input
    else
      let bisect_low = bisect_input
    end
    let bisect_step = bisect_step + 1
  end
end
.endc
.end
