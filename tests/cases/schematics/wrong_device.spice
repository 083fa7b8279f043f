* device from another kit
.subckt tc_pfet_f4_dummy D G S B VSS
XM1 D G S B nokit_pfet W=2 L=1 m=4
.ends
