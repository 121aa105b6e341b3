* mim_array: cap_mim_m3_1 units in parallel, the PTAT loop's compensation capacitor on
* the op-amp's first-stage output (architecture, section 4). The top plate comes first,
* as LVS expects; the bottom plate (metal 3) goes to ground.
* Ports: TOP BOT
.subckt mim_array TOP BOT
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC2 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC4 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends mim_array
