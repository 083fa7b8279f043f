* W and L swapped
.subckt tc_pfet_f4_dummy D G S B VSS
XM1 D G S B sky130_fd_pr__pfet_01v8 W=1 L=2 m=4
.ends
