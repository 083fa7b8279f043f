* tc_quad_w2_l2
.subckt tc_quad_w2_l2 GA GB DA DB S B VSS
XMA DA GA S B sky130_fd_pr__pfet_01v8 W=2 L=2 m=8
XMB DB GB S B sky130_fd_pr__pfet_01v8 W=2 L=2 m=8
.ends
