* tc_pfet_lvt_w0p42_l0p35_f8
.subckt tc_pfet_lvt_w0p42_l0p35_f8 D G S B VSS
XM1 D G S B sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 m=8
.ends
