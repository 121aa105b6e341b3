* rb_tc: supply and unit current with Rb's temperature coefficient written in
.param tramp = 1u
.param follow = 0
VDD  vdd 0 PWL(0 0 {tramp} {vdd})
VD0  d0 0 PWL(0 0 {tramp} {vdd*(1-follow)})
VD1  d1 0 0
VD2  d2 0 0
VD3  d3 0 0
VD4  d4 0 0
VD5  d5 0 0

* follower holding EA at EB, closed only for the unit current
EFOL follower 0 eb 0 {follow}
VFOL follower ea_sense 0
RFOL ea_sense ea {1 + 1e12*(1-follow)}

* Rb as a plain resistor with the card's own tc1, tc2 and tnom
* ngspice leaves both coefficients out of res_xhigh_po's behavioural body, so this run puts
* them back: rb_nominal is Rb as the rb bench measures it at tt, and tc1 is the card's
* expression at the corner's sheet resistance.
.param rb_nominal = 132.479k
.param rb_tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}
.param rb_tc2 = 2.7e-6
.model rb_card r tnom=25 tc1={rb_tc1} tc2={rb_tc2}
VTC1 tc1_probe 0 {rb_tc1}

* the front end, with Rb replaced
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

.control
set num_threads=1

* settle in DEM state 0
tran 25n 60u
meas tran idd_a avg i(VDD) from=50u to=60u
meas tran rt_v avg v(rt) from=50u to=60u
meas tran low_v avg v(rb_low) from=50u to=60u
meas tran rb_a avg i(VRB) from=50u to=60u
let idd_ua = -idd_a * 1e6
let rb_kohm = (rt_v - low_v) / rb_a / 1e3
let rb_tc1 = v(tc1_probe)[0]
print idd_ua rb_kohm rb_tc1

* settle with all six units on Q_B
* Integrate with Gear here because the trapezoidal rule rings undamped around the ideal follower.
option method=gear
alterparam follow = 1
reset
tran 100n 60u
meas tran iu_a avg i(VFOL) from=50u to=60u
let iu_ua = iu_a * 1e6 / 6
print iu_ua
.endc
.end
