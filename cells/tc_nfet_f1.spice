* tc_nfet_f1
.subckt tc_nfet_f1 D G S VSS
XM1 D G S VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 m=1
.ends
