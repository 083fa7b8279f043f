.subckt synapse VDD VPP VSS IN OUT IBIAS
X0 v1 IN VSS VPP sky130_fd_pr__pfet_01v8_lvt ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=1
X1 VSS IN v1 VPP sky130_fd_pr__pfet_01v8_lvt ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=1
X2 IN v1 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=1
X3 VDD v1 IN VDD sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=1
X4 OUT v0 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=1
X5 v0 VDD sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X6 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=4
X7 VDD IBIAS v1 VDD sky130_fd_pr__pfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=4
X8 v0 IN v1 VPP sky130_fd_pr__pfet_01v8_lvt ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=2
X9 v0 v0 v0 VPP sky130_fd_pr__pfet_01v8_lvt ad=0.14 pd=1.28 as=0.56 ps=5.12 w=1 l=2
X10 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0 ps=0 w=5 l=1
X11 v1 v1 v1 VPP sky130_fd_pr__pfet_01v8_lvt ad=1.4 pd=10.28
+ as=0 ps=0 w=10 l=1
Cw0 IBIAS IN 7.646e-17
Cw1 v0 v1 8.78799e-15
.ends synapse
