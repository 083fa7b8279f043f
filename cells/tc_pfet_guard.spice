* tc_pfet_guard
.subckt tc_pfet_guard D G S B VSS
XM1 D G S B sky130_fd_pr__pfet_01v8 W=2 L=2 m=2
.ends
