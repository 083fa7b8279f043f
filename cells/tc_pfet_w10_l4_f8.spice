* tc_pfet_w10_l4_f8
.subckt tc_pfet_w10_l4_f8 D G S B VSS
XM1 D G S B sky130_fd_pr__pfet_01v8 W=10 L=4 m=8
.ends
