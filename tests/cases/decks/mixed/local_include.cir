* divider with the options of its own folder
.include options.spice
V1 in 0 1
R1 in out 1k
R2 out 0 1k
.op
.end
