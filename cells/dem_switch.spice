* dem_switch: steers one DEM unit current to the emitter of Q_A or of Q_B (architecture,
* section 4). D = 1 steers to EA. A local inverter makes the complement, so the cell
* has one control input.
* Ports: VDD VSS U D EA EB
.subckt dem_switch VDD VSS U D EA EB
XMN DN D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP DN D VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XSA EA DN U VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XSB EB D  U VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
.ends dem_switch
