* frontend: the analog front end of the BJT temperature sensor (architecture, sections 3-4).
* Two substrate PNPs (Q_A on EA, Q_B on EB) fed by six equal PTAT unit sources whose roles
* rotate under D0..D5 (D[j] = 1 steers unit j to EA), a PTAT bias Ib = dVBE_b/Rb set by
* the op-amp loop, its compensation capacitor, and the metal-2 heater (H1, H2; open in
* normal operation).
* Ports: VDD VSS EA EB D0 D1 D2 D3 D4 D5 H1 H2
.subckt frontend VDD VSS EA EB D0 D1 D2 D3 D4 D5 H1 H2
XQ    EA EB VSS VSS pnp_array
XBQ   E1 E8 VSS bias_pnp
XRB   RT E8 VSS rb_segments
XAMP  VDD VSS PG E1 RT GO bias_amp
XMIR  VDD PG E1 RT U0 U1 U2 U3 U4 U5 pfet_mirror
XSW0  VDD VSS U0 D0 EA EB dem_switch
XSW1  VDD VSS U1 D1 EA EB dem_switch
XSW2  VDD VSS U2 D2 EA EB dem_switch
XSW3  VDD VSS U3 D3 EA EB dem_switch
XSW4  VDD VSS U4 D4 EA EB dem_switch
XSW5  VDD VSS U5 D5 EA EB dem_switch
XCC   GO VSS mim_array
XHTR  H1 H2 heater
.ends frontend
