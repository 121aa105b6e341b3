* heater
.subckt heater H1 H2
* No r= on the instance, so ngspice computes R from the card's sheet resistance and the geometry.
RH H1 H2 sky130_fd_pr__res_generic_m2 w=11.1 l=1553.645
.ends heater
