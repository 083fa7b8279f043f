* nfet mirror and load of the mirror case
XMsink_reference sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2
XMsink sink_drain sink_gate 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2
XMload load load 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2
