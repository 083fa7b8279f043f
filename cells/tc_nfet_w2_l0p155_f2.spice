* tc_nfet_w2_l0p155_f2
.subckt tc_nfet_w2_l0p155_f2 D G S VSS
XM1 D G S VSS sky130_fd_pr__nfet_01v8 W=2 L=0.155 m=2
.ends
