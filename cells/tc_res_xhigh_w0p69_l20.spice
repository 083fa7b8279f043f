* tc_res_xhigh_w0p69_l20
.subckt tc_res_xhigh_w0p69_l20 R0 R1 VSS
XR1 R0 R1 VSS sky130_fd_pr__res_xhigh_po_0p69 L=20 mult=1
.ends
