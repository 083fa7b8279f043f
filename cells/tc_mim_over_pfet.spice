* tc_mim_over_pfet
.subckt tc_mim_over_pfet D G S B TOP BOT VSS
XM1 D G S B sky130_fd_pr__pfet_01v8 W=5 L=1 m=3
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=4
.ends
