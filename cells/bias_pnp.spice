* bias_pnp: the PTAT bias core's PNP pair (architecture, section 4): nine W0p68L0p68
* units in a 3 x 3, the centre one alone (Q1) and the eight around it in parallel (Q8),
* so the pair runs at 1 : 8 current density and dVBE_b = (kT/q) ln 8.
* Bases and collectors on VSS (substrate).
* Ports: E1 E8 VSS
.subckt bias_pnp E1 E8 VSS
XQ1   VSS VSS E1 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_1 VSS VSS E8 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_2 VSS VSS E8 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_3 VSS VSS E8 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_4 VSS VSS E8 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_5 VSS VSS E8 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_6 VSS VSS E8 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_7 VSS VSS E8 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_8 VSS VSS E8 sky130_fd_pr__pnp_05v5_W0p68L0p68
.ends bias_pnp
