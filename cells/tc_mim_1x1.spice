* tc_mim_1x1
.subckt tc_mim_1x1 TOP BOT VSS
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=1
.ends
