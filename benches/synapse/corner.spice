* CORNER OF THE CURRENT GAIN
* in_min_v and input_target must be declared before the include, because it lowers the
* first and trims the sink to the second.
setplot const
let fc = 0
let passband_gain = 0
let in_peaking_db = 0
.include benches/synapse/input_trim.spice
let corner_in = v(in)
let in_min_v = (corner_in lt in_min_v) ? corner_in : in_min_v
ac dec 40 10m 10meg
let corner_f = real(frequency)
let corner_gain = mag(i(vout) / i(vin))
let corner_z = mag(v(in) / i(vin))
let corner_n = length(corner_gain)
let corner_level = corner_gain[0] / sqrt(2)
let passband_gain = corner_gain[0]
let in_peaking_db = db(vecmax(corner_z) / corner_z[0])
* FIRST POINT BELOW -3 DB
let corner_index = vector(corner_n)
let corner_k = corner_n - vecmax((corner_gain lt corner_level) * (corner_n - corner_index))
if corner_k ge corner_n
  let corner_stop = corner_f[corner_n - 1]
  echo "corner: the gain stays within 3 dB up to $&corner_stop Hz"
  quit 1
end
* LOG-LOG INTERPOLATION
let corner_x0 = ln(corner_f[corner_k - 1])
let corner_y0 = ln(corner_gain[corner_k - 1])
let corner_slope = (ln(corner_gain[corner_k]) - corner_y0) / (ln(corner_f[corner_k]) - corner_x0)
let fc = exp(corner_x0 + (ln(corner_level) - corner_y0) / corner_slope)
* The sweep must start 30 times below the corner (analysis.LOW_FREQUENCY_MARGIN) on a flat gain.
if fc lt 30 * corner_f[0]
  echo "corner: $&fc Hz lies less than 30 times above the sweep start"
  quit 1
end
if abs(corner_gain[1] / corner_gain[0] - 1) gt 0.01
  echo "corner: the gain is not flat at the start of the sweep"
  quit 1
end
