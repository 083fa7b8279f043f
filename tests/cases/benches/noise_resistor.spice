* resistor with 1/f noise, for the knee of the noise bench
.include benches/options.spice

.param resistance = 1000
.param current = 1e-3
.param flicker = 2e-15
.model flicker_resistor R (kf={flicker} af=2 ef=1)

Isrc 0 out dc {current} ac 1
Rnoisy out 0 flicker_resistor r={resistance}

.control
noise v(out) Isrc dec 10 1 100k 1
setplot previous
write noise.raw
.endc
.end
