* frontend_rb_card: the front end assembled from its cells with Rb as a plain resistor
* ngspice leaves tc1 and tc2 out of res_xhigh_po's behavioural body, so this Rb puts the
* card's own tc1, tc2 and tnom back. rb_nominal is Rb as the rb bench measures it at tt, and
* another corner takes its own value with --at rb_nominal. tc1 follows the corner's sheet
* resistance. The heater is left out.
.param rb_nominal = 132.479k
.param rb_tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}
.param rb_tc2 = 2.7e-6
.model rb_card r tnom=25 tc1={rb_tc1} tc2={rb_tc2}
VTC1 tc1_probe 0 {rb_tc1}

XQ    ea eb 0 0 pnp_array
XBQ   e1 e8 0 bias_pnp
RB    rt rb_low rb_card r={rb_nominal}
VRB   rb_low e8 0
XAMP  vdd 0 pg e1 rt cc bias sense bias_amp
XMIR  vdd pg e1 rt u0 u1 u2 u3 u4 u5 bias sense pfet_mirror
XCC   cc 0 mim_array
XSW0  vdd 0 u0 d0 ea eb dem_switch
XSW1  vdd 0 u1 d1 ea eb dem_switch
XSW2  vdd 0 u2 d2 ea eb dem_switch
XSW3  vdd 0 u3 d3 ea eb dem_switch
XSW4  vdd 0 u4 d4 ea eb dem_switch
XSW5  vdd 0 u5 d5 ea eb dem_switch
