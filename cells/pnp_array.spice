* pnp_array
.subckt pnp_array EA EB B VSS
* Q_A west and east, Q_B north and south
XQA_W VSS B EA sky130_fd_pr__pnp_05v5_W3p40L3p40
XQA_E VSS B EA sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB_N VSS B EB sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB_S VSS B EB sky130_fd_pr__pnp_05v5_W3p40L3p40

* dummies at the centre and corners
XD_C  VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XD_NW VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XD_NE VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XD_SW VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XD_SE VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends pnp_array
