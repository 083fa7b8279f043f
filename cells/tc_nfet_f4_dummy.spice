* tc_nfet_f4_dummy
.subckt tc_nfet_f4_dummy D G S VSS
XM1 D G S VSS sky130_fd_pr__nfet_01v8 W=2 L=1 m=4
.ends
