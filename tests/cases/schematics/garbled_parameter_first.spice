* width before the model
.subckt tc_pfet_f4_dummy D G S B VSS
XM1 D G S B W=2 sky130_fd_pr__pfet_01v8 L=1 m=4
.ends
