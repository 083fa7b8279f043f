* tc_mim_w1_l1_2x3
.subckt tc_mim_w1_l1_2x3 TOP BOT VSS
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=1 L=1 m=6
.ends
