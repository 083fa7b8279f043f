* tc_pnp_w3p4
.subckt tc_pnp_w3p4 C B E
XQ1 C B E sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1
.ends
