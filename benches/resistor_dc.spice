* resistance between the heads of an extracted res_xhigh_po test cell
.include benches/options.spice

* A small drop keeps the body's voltage coefficient out of the figure.
Vhead r0 0 10m
Xdut r0 0 0 dut

.control
op
let resistance = v(r0) / -i(Vhead)
echo "resistance = $&resistance"
.endc
.end
