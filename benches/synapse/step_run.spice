* ONE STEP RUN AT THE PRESENT I_BIAS
* Included twice by step.spice, with step_run naming the raw file. Each level of the step is
* trimmed at its own operating point, and the input is measured over the second half of
* each level.
let input_target = low_a
.include benches/synapse/input_trim.spice
setplot const
let step_low = trim_reference
let input_target = high_a
.include benches/synapse/input_trim.spice
setplot const
let step_high = trim_reference
let step_up = up_s + edge_s
let step_down = down_s + edge_s
alter @isrc[pwl] = [ 0 $&step_low $&up_s $&step_low $&step_up $&step_high $&down_s $&step_high $&step_down $&step_low $&stop_s $&step_low ]
alter Isrc dc = step_low
tran $&step_s $&stop_s 0 $&step_s
meas tran step_low_mean avg i(vin) from=$&low_from_s to=$&up_s
meas tran step_high_mean avg i(vin) from=$&high_from_s to=$&down_s
let input_na = 1e9 * step_low_mean
let input_stated_na = 1e9 * low_a
echo "input_na = $&input_na"
echo "input_stated_na = $&input_stated_na"
let input_na = 1e9 * step_high_mean
let input_stated_na = 1e9 * high_a
echo "input_na = $&input_na"
echo "input_stated_na = $&input_stated_na"
write step_{$step_run}.raw i(vsource) i(vout) v(in)
