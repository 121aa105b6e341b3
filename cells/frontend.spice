* frontend
.subckt frontend VDD VSS EA EB D0 D1 D2 D3 D4 D5 H1 H2
* sensing pair
XQ    EA EB VSS VSS pnp_array

* PTAT bias loop
XBQ   E1 E8 VSS bias_pnp
XRB   RT E8 VSS rb_segments
XAMP  VDD VSS PG E1 RT CC BIAS SENSE bias_amp
XMIR  VDD PG E1 RT U0 U1 U2 U3 U4 U5 BIAS SENSE pfet_mirror
XCC   CC VSS mim_array

* DEM steering
XSW0  VDD VSS U0 D0 EA EB dem_switch
XSW1  VDD VSS U1 D1 EA EB dem_switch
XSW2  VDD VSS U2 D2 EA EB dem_switch
XSW3  VDD VSS U3 D3 EA EB dem_switch
XSW4  VDD VSS U4 D4 EA EB dem_switch
XSW5  VDD VSS U5 D5 EA EB dem_switch

* heater, open in normal operation
XHTR  H1 H2 heater
.ends frontend
