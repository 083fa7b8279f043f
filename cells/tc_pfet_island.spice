* tc_pfet_island
.subckt tc_pfet_island D G S VPP VSS
XM1 D G S VPP sky130_fd_pr__pfet_01v8_lvt W=4 L=1 m=1
.ends
