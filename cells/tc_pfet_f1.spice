* tc_pfet_f1
.subckt tc_pfet_f1 D G S B VSS
XM1 D G S B sky130_fd_pr__pfet_01v8 W=1 L=0.5 m=1
.ends
