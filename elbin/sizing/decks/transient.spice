* follower cell at the 100 Hz setting with a sinusoidal input
.include {{root}}/benches/options.spice
{{models}}
.include {{cell}}

{{benches}}

.control
set wr_singlescale
set wr_vecnames
{{runs}}
.endc
.end
