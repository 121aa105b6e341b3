* startup: power-up of the front end from 0 V, supply ramps of 1 us and of 1 ms
* No .nodeset or .ic: every node starts from the 0 V operating point. All six units are
* steered to Q_B, and EA is held at EB's voltage by a follower, so the follower carries
* Q_B's current, six unit currents (as in the supply bench). iu_<ramp>_ua is a sixth of
* it, averaged over the last 20 us of a 200 us settling time after the ramp. A core that
* stays dead gives 0.
.param tramp = 1u
VDD vdd 0 PWL(0 0 {tramp} {vdd})
VD0 d0 0 0
VD1 d1 0 0
VD2 d2 0 0
VD3 d3 0 0
VD4 d4 0 0
VD5 d5 0 0
EFOL fol 0 eb 0 1
VMEA fol ea 0
Xdut vdd 0 ea eb d0 d1 d2 d3 d4 d5 0 0 frontend
.control
set num_threads=1
tran 100n 201u
meas tran iu_a avg i(VMEA) from=181u to=201u
let iu_1us_ua = iu_a * 1e6 / 6
print iu_1us_ua
alterparam tramp = 1m
reset
tran 1u 1.2m
meas tran iu_a avg i(VMEA) from=1.18m to=1.2m
let iu_1ms_ua = iu_a * 1e6 / 6
print iu_1ms_ua
.endc
.end
