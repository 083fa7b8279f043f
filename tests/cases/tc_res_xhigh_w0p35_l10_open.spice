* tc_res_xhigh_w0p35_l10 as if Magic had found no resistor between the heads
.subckt tc_res_xhigh_w0p35_l10 R0 R1 VSS
Cw0 R0 VSS 6.1021e-16
Cw1 R1 VSS 6.1021e-16
.ends tc_res_xhigh_w0p35_l10
