* tc_nfet_w0p42_l0p15_f1
.subckt tc_nfet_w0p42_l0p15_f1 D G S VSS
XM1 D G S VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=1
.ends
