* tc_nfet_w10_l4_f8
.subckt tc_nfet_w10_l4_f8 D G S VSS
XM1 D G S VSS sky130_fd_pr__nfet_01v8 W=10 L=4 m=8
.ends
