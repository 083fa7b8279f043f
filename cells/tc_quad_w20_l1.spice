* tc_quad_w20_l1
.subckt tc_quad_w20_l1 GA GB DA DB S B VSS
XMA DA GA S B sky130_fd_pr__pfet_01v8 W=20 L=1 m=8
XMB DB GB S B sky130_fd_pr__pfet_01v8 W=20 L=1 m=8
.ends
