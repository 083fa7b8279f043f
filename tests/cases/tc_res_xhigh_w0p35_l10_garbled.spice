* tc_res_xhigh_w0p35_l10 cut short in the middle of its device line
.subckt tc_res_xhigh_w0p35_l10 R0 R1 VSS
X0 R0 R1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=
