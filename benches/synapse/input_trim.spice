* TRIM OF THE INPUT SINK
* Included in a .control block once the deck has declared input_target (A). The sink mirror's
* output sits at V(IN) while its reference sits at one gate-source voltage, so it sinks a few
* percent off its reference. The reference is scaled until input_target flows into IN, and a
* sink still more than 0.1% off after four trims stops the run.
setplot const
let trim_reference = input_target
let trim_sunk = 0
let trim_count = 0
while trim_count lt 4
  alter Isrc dc = trim_reference
  op
  let trim_sunk = i(vin)
  let trim_reference = trim_reference * input_target / trim_sunk
  let trim_count = trim_count + 1
end
alter Isrc dc = trim_reference
op
let trim_sunk = i(vin)
if abs(trim_sunk / input_target - 1) gt 1e-3
  echo "input trim: the sink carries $&trim_sunk A after four trims, not $&input_target A"
  quit 1
end
let input_na = 1e9 * trim_sunk
let input_stated_na = 1e9 * input_target
echo "input_na = $&input_na"
echo "input_stated_na = $&input_stated_na"
