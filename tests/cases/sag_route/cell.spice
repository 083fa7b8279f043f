* two follower fingers, M_R and a shorted dummy, written as Magic writes the synapse
.subckt synapse VDD VPP VSS IN OUT IBIAS
X0 v1 IN VSS VPP sky130_fd_pr__pfet_01v8_lvt ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=1
X1 VSS IN v1 VPP sky130_fd_pr__pfet_01v8_lvt ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=1
X2 v0 IN v1 VPP sky130_fd_pr__pfet_01v8_lvt ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=2
X3 v1 v1 v1 VPP sky130_fd_pr__pfet_01v8_lvt ad=1.4 pd=10.28 as=0 ps=0 w=10 l=1
X4 IN v1 VDD VDD sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
Cw1 VSS v1 7.6e-15
.ends synapse
