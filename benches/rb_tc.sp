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

* the front end, with Rb carrying the card's temperature coefficient
.include benches/frontend_rb_card.sp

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
