* pfet_mirror: the PTAT current mirror (architecture, section 4): nine equal pfet_01v8_lvt
* units on one gate line PG: the diode-connected reference, whose current the op-amp sets,
* two bias legs (LA to the 1-unit bias PNP, LB to Rb) and six DEM units (U0..U5), with
* one dummy at each end of the row.
* Ports: VDD PG LA LB U0 U1 U2 U3 U4 U5
.subckt pfet_mirror VDD PG LA LB U0 U1 U2 U3 U4 U5
XMR  PG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8
XMLA LA PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8
XMLB LB PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8
XMU0 U0 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8
XMU1 U1 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8
XMU2 U2 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8
XMU3 U3 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8
XMU4 U4 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8
XMU5 U5 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8
XMD1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8
XMD2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8
.ends pfet_mirror
