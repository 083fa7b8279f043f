* SEARCH FOR THE I_BIAS OF A TARGET CORNER
* in_min_v, input_target and search_target (Hz) must be declared before the include, because
* corner.spice reads them. A target outside the rated range stops the run rather than clipping.
setplot const
let search_lowest = ln(lowest_a)
let search_highest = ln(highest_a)
let search_x = ln(setting_a)
let search_x = (search_x gt search_highest) ? search_highest : search_x
let search_x = (search_x lt search_lowest) ? search_lowest : search_x
let search_slope = 1
let search_steps = 0
let search_next = 0
let search_y = 0
let search_new = 0
let search_bias = 0
alter Ib dc = exp(search_x)
.include benches/synapse/corner.spice
let search_bias = exp(search_x)
echo "corner search: start at I_BIAS $&search_bias A, corner $&fc Hz"
let search_y = ln(fc / search_target)
while abs(search_y) gt 0.005
  if search_steps ge 3
    echo "corner search: $&fc Hz after three steps, not within 0.5% of $&search_target Hz"
    quit 1
  end
  let search_next = search_x - search_y / search_slope
  if search_next gt search_highest
    if search_x eq search_highest
      echo "corner search: $&search_target Hz lies above $&fc Hz at the highest rated I_BIAS, $&highest_a A"
      quit 1
    end
    let search_next = search_highest
  end
  if search_next lt search_lowest
    if search_x eq search_lowest
      echo "corner search: $&search_target Hz lies below $&fc Hz at the lowest rated I_BIAS, $&lowest_a A"
      quit 1
    end
    let search_next = search_lowest
  end
  alter Ib dc = exp(search_next)
  .include benches/synapse/corner.spice
  let search_new = ln(fc / search_target)
  let search_slope = (search_new - search_y) / (search_next - search_x)
  if search_slope le 0
    echo "corner search: the corner does not rise with I_BIAS"
    quit 1
  end
  let search_x = search_next
  let search_y = search_new
  let search_steps = search_steps + 1
  let search_bias = exp(search_x)
  echo "corner search: step $&search_steps to I_BIAS $&search_bias A, corner $&fc Hz"
end
