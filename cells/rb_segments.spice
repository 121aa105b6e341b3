* rb_segments
.subckt rb_segments RT RB VSS
XR1 RT  N1  VSS sky130_fd_pr__res_xhigh_po_0p69 l=10.5
XR2 N1  N2  VSS sky130_fd_pr__res_xhigh_po_0p69 l=10.5
XR3 N2  N3  VSS sky130_fd_pr__res_xhigh_po_0p69 l=10.5
XR4 N3  RB  VSS sky130_fd_pr__res_xhigh_po_0p69 l=10.5
.ends rb_segments
