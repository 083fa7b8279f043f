* device sweeps for the sizing table
.include {{root}}/benches/options.spice
{{models}}

* SUPPLIES AND SWEEP
Vvdd vdd 0 {{vdd}}
Vvpp vpp 0 {{vpp}}
Vsw sw 0 0

* OPERATING POINT V1
* The input device at the mean input sets V1, the source of the follower and the resistor.
Xref v1 v1 vdd vdd {{reference}}
Iref v1 0 {{input}}

* SWEPT DEVICES
{{devices}}

* CAPACITANCE PROBES
{{probes}}

.control
set wr_singlescale
set wr_vecnames
foreach t {{temps}}
  option temp=$t
  dc Vsw {{vsg_min}} {{vsg_max}} {{vsg_step}}
  wrdata dc_{$t}.txt v(v1) {{currents}}
  ac lin 1 {{probe_frequency}} {{probe_frequency}}
  {{probe_lets}}
  wrdata ac_{$t}.txt {{probe_vectors}}
end
.endc
.end
