* schematic-level cells against the bench's input current and follower bias
.include {{root}}/benches/options.spice
{{models}}
.include {{cell}}

{{benches}}

.control
set wr_singlescale
set wr_vecnames
foreach t {{temps}}
  option temp=$t
  foreach point {{points}}
    {{alters}}
    op
    wrdata op_{$t}_{$point}.txt {{op_vectors}}
    ac dec {{per_decade}} {{f_start}} {{f_stop}}
    {{gain_lets}}
    wrdata ac_{$t}_{$point}.txt {{gain_vectors}}
  end
end
.endc
.end
