* tc_mim_4x4
.subckt tc_mim_4x4 TOP BOT VSS
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=16
.ends
