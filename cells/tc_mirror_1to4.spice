* tc_mirror_1to4
.subckt tc_mirror_1to4 IN OUT S B VSS
XMR IN IN S B sky130_fd_pr__pfet_01v8 W=2 L=1 m=2
XMO OUT IN S B sky130_fd_pr__pfet_01v8 W=2 L=1 m=8
.ends
