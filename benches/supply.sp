* supply: front-end supply current and PTAT unit current, heater off
* Operating point 1: DEM state 0 (D0 = 1: unit 0 on Q_A, units 1-5 on Q_B); the supply
* current idd_ua. Operating point 2: all six units on Q_B, and EA held at EB's voltage
* by a follower, so Q_A runs at Q_B's current density: the follower then carries Q_B's
* current, six unit currents, and iu_ua is a sixth of it. A dead core gives iu_ua = 0.
* No .nodeset or .ic: the loop must start on its own.
VDD  vdd 0 {vdd}
VD0  d0 0 {vdd}
VD1  d1 0 0
VD2  d2 0 0
VD3  d3 0 0
VD4  d4 0 0
VD5  d5 0 0
* The follower is open in operating point 1 (gain 0 into a 1 T-ohm path).
EFOL fol 0 eb 0 0
VMEA fol ea_meas 0
RFOL ea_meas ea 1e12
Xdut vdd 0 ea eb d0 d1 d2 d3 d4 d5 0 0 frontend
.control
set num_threads=1
op
let idd_ua = -i(VDD) * 1e6
print idd_ua
alter VD0 dc = 0
alter EFOL gain = 1
alter RFOL resistance = 1
op
let iu_ua = i(VMEA) * 1e6 / 6
print iu_ua
.endc
.end
