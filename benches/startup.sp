* startup: power-up from 0 V with supply ramps of 1 us and 1 ms
.param tramp = 1u
VDD vdd 0 PWL(0 0 {tramp} {vdd})
VD0 d0 0 0
VD1 d1 0 0
VD2 d2 0 0
VD3 d3 0 0
VD4 d4 0 0
VD5 d5 0 0

* follower holding EA at EB, carrying six unit currents
EFOL follower 0 eb 0 1
VFOL follower ea 0
Xdut vdd 0 ea eb d0 d1 d2 d3 d4 d5 0 0 frontend
.control
set num_threads=1

* fast ramp
tran 100n 201u
meas tran iu_a avg i(VFOL) from=181u to=201u
let iu_1us_ua = iu_a * 1e6 / 6
print iu_1us_ua

* slow ramp
alterparam tramp = 1m
reset
tran 1u 1.2m
meas tran iu_a avg i(VFOL) from=1.18m to=1.2m
let iu_1ms_ua = iu_a * 1e6 / 6
print iu_1ms_ua
.endc
.end
