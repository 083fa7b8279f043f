* tc_nmirror_1to1
.subckt tc_nmirror_1to1 IN OUT S VSS
XMR IN IN S VSS sky130_fd_pr__nfet_01v8 W=2 L=1 m=2
XMO OUT IN S VSS sky130_fd_pr__nfet_01v8 W=2 L=1 m=2
.ends
