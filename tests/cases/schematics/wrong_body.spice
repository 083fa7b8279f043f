* body on the substrate net
.subckt tc_pfet_f4_dummy D G S B VSS
XM1 D G S VSS sky130_fd_pr__pfet_01v8 W=2 L=1 m=4
.ends
