* pfet_mirror
.subckt pfet_mirror VDD PG LA LB U0 U1 U2 U3 U4 U5 BIAS SENSE
* reference, two units
XMR1 PG    PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8
XMR2 PG    PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8

* bias legs
XMLA LA    PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8
XMLB LB    PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8

* DEM units
XMU0 U0    PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8
XMU1 U1    PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8
XMU2 U2    PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8
XMU3 U3    PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8
XMU4 U4    PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8
XMU5 U5    PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8

* op-amp bias and start-up sense copies
XMB  BIAS  PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8
XMS  SENSE PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8

* row-end dummies
XMD1 VDD  VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8
XMD2 VDD  VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8
.ends pfet_mirror
