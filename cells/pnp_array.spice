* pnp_array: the 3 x 3 substrate-PNP array of the bipolar core (architecture, section 3.3)
* Q_A = west + east units, Q_B = north + south units, five dummies (centre and corners)
* with emitter and base tied to the substrate. Collector = substrate = VSS.
* Ports: EA EB B VSS
.subckt pnp_array EA EB B VSS
XQA_W VSS B EA sky130_fd_pr__pnp_05v5_W3p40L3p40
XQA_E VSS B EA sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB_N VSS B EB sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB_S VSS B EB sky130_fd_pr__pnp_05v5_W3p40L3p40
XD_C  VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XD_NW VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XD_NE VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XD_SW VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XD_SE VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends pnp_array
