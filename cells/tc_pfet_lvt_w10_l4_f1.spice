* tc_pfet_lvt_w10_l4_f1
.subckt tc_pfet_lvt_w10_l4_f1 D G S B VSS
XM1 D G S B sky130_fd_pr__pfet_01v8_lvt W=10 L=4 m=1
.ends
