* bias_pnp
.subckt bias_pnp E1 E8 VSS
* centre unit
XQ1   VSS VSS E1 sky130_fd_pr__pnp_05v5_W0p68L0p68

* eight units around it
XQ8_1 VSS VSS E8 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_2 VSS VSS E8 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_3 VSS VSS E8 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_4 VSS VSS E8 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_5 VSS VSS E8 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_6 VSS VSS E8 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_7 VSS VSS E8 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_8 VSS VSS E8 sky130_fd_pr__pnp_05v5_W0p68L0p68
.ends bias_pnp
