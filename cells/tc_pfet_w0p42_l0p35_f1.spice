* tc_pfet_w0p42_l0p35_f1
.subckt tc_pfet_w0p42_l0p35_f1 D G S B VSS
XM1 D G S B sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 m=1
.ends
