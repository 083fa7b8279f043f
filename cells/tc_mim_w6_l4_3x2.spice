* tc_mim_w6_l4_3x2
.subckt tc_mim_w6_l4_3x2 TOP BOT VSS
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=6 L=4 m=6
.ends
