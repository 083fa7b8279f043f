* tc_res_xhigh_w0p35_l10 as if Magic had found it 9 nm longer
.subckt tc_res_xhigh_w0p35_l10 R0 R1 VSS
X0 R0 R1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=10.009
Cw0 R0 VSS 6.1021e-16
Cw1 R1 VSS 6.1021e-16
.ends tc_res_xhigh_w0p35_l10
