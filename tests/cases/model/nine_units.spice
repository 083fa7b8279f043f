* synapse reduced to what sits at V0, with nine MiM units, one fewer than the chosen point and wiring of 120 fF
.subckt synapse VDD VPP VSS IN OUT IBIAS
X4 OUT v0 VDD VDD sky130_fd_pr__pfet_01v8 ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=1
X8 v0 VDD sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X20 v0 VDD sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X21 v0 VDD sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X22 v0 VDD sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X23 v0 VDD sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X25 v0 VDD sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X26 v0 VDD sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X27 v0 VDD sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X28 v0 VDD sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 IN VDD 23f
Cw1 VDD v0 100f
Cw2 OUT v0 1.5e-14
Cw3 v0 v1 5e-15
.ends
