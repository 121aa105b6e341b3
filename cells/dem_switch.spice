* dem_switch
.subckt dem_switch VDD VSS U D EA EB
* local inverter
XMN DN D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP DN D VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* steering pair, D high to EA
XSA EA DN U VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XSB EB D  U VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
.ends dem_switch
