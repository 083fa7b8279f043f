* instance without nets
.subckt tc_pfet_f4_dummy D G S B VSS
XM1 sky130_fd_pr__pfet_01v8 W=2 L=1 m=4
.ends
