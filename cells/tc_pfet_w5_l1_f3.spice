* tc_pfet_w5_l1_f3
.subckt tc_pfet_w5_l1_f3 D G S B VSS
XM1 D G S B sky130_fd_pr__pfet_01v8 W=5 L=1 m=3
.ends
