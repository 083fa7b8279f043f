* tc_pfet_lvt_w1_l1_f5
.subckt tc_pfet_lvt_w1_l1_f5 D G S B VSS
XM1 D G S B sky130_fd_pr__pfet_01v8_lvt W=1 L=1 m=5
.ends
