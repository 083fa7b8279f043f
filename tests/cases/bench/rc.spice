* rc charge for the raw file reader
V1 in 0 pwl(0 0 10n 1)
R1 in out 1k
C1 out 0 1n
.control
tran 0.2u 5u 0 0.2u
write rc.raw v(out) i(v1)
.endc
.end
