* tc_nfet_w5_l0p5_f3
.subckt tc_nfet_w5_l0p5_f3 D G S VSS
XM1 D G S VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 m=3
.ends
