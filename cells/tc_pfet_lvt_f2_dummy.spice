* tc_pfet_lvt_f2_dummy
.subckt tc_pfet_lvt_f2_dummy D G S B VSS
XM1 D G S B sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 m=2
.ends
