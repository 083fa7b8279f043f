* tc_res_xhigh_w1p41_l5
.subckt tc_res_xhigh_w1p41_l5 R0 R1 VSS
XR1 R0 R1 VSS sky130_fd_pr__res_xhigh_po_1p41 L=5 mult=1
.ends
