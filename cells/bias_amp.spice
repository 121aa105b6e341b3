* bias_amp
.subckt bias_amp VDD VSS PG INA INB CC BIAS SENSE
* tail source
XND  BIAS  BIAS  VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=8
XNS  PB    BIAS  VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=8
XPB  PB    PB    VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1
XMT  TAIL  PB    VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1

* tail floor
XMF1 F1    VSS   VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=20
XMF2 F2    VSS   F1   VDD sky130_fd_pr__pfet_01v8 w=1 l=20
XMF3 F3    VSS   F2   VDD sky130_fd_pr__pfet_01v8 w=1 l=20
XMF4 F4    VSS   F3   VDD sky130_fd_pr__pfet_01v8 w=1 l=20
XMF5 TAIL  VSS   F4   VDD sky130_fd_pr__pfet_01v8 w=1 l=20

* first stage
XM1  N1    INA   TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2
XM2  GO    INB   TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2
XM3  N1    N1    VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=8
XM4  GO    N1    VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=8

* second stage
XM5  PG    GO    VSS  VSS sky130_fd_pr__nfet_01v8 w=4 l=8

* lead zero in series with the compensation capacitor
XRZ  GO    CC    VSS sky130_fd_pr__res_high_po_0p35 l=72

* start-up
XMPD SENSE VSS   VSS  VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
XMJ  GO    SENSE VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1
XMCK VSS   SENSE VSS  VSS sky130_fd_pr__nfet_01v8 w=5 l=5
.ends bias_amp
