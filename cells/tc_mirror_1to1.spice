* tc_mirror_1to1
.subckt tc_mirror_1to1 IN OUT S B VSS
XMR IN IN S B sky130_fd_pr__pfet_01v8 W=2 L=1 m=2
XMO OUT IN S B sky130_fd_pr__pfet_01v8 W=2 L=1 m=2
.ends
