* tc_res_xhigh_w0p35_l10
.subckt tc_res_xhigh_w0p35_l10 R0 R1 VSS
XR1 R0 R1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=10 mult=1
.ends
