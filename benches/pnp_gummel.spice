* collector current of the extracted pnp_05v5 test cell against emitter-base voltage
.include benches/options.spice

* Base and collector both at ground, so the base-collector voltage is zero.
Vemitter e 0 0.5
Vcollector c 0 0
Xdut c 0 e dut

.control
dc Vemitter 0.40 0.70 0.005
let veb = v(e)
let ic = i(Vcollector)
let k = 0
while k < length(veb)
  let point = veb[k]
  echo "veb = $&point"
  let point = ic[k]
  echo "ic = $&point"
  let k = k + 1
end
.endc
.end
