* rb_segments: Rb of the PTAT bias, Ib = dVBE_b / Rb (architecture, section 4): four
* equal res_xhigh_po segments at the extractable width 0.69 um, in series, placed
* around the PNP array mirror-symmetric about its centre. The body terminal is VSS.
* Ports: RT RB VSS  (RT: the op-amp's input side, RB: the emitter of the 8-unit bias PNP)
.subckt rb_segments RT RB VSS
XR1 RT  N1  VSS sky130_fd_pr__res_xhigh_po_0p69 l=10.5
XR2 N1  N2  VSS sky130_fd_pr__res_xhigh_po_0p69 l=10.5
XR3 N2  N3  VSS sky130_fd_pr__res_xhigh_po_0p69 l=10.5
XR4 N3  RB  VSS sky130_fd_pr__res_xhigh_po_0p69 l=10.5
.ends rb_segments
