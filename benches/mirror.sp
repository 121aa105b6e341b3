* mirror: mismatch of the PTAT mirror's unit sources
VDD vdd 0 {vdd}
.include benches/mirror_outputs.sp
.csparam unit_current = {unit_current}

* reference of two units
IREF pg 0 {2*unit_current}

.control
set num_threads=1
op

* deviation of each output from the mean of the eight
let outputs = vector(8)
let outputs[0] = i(VLA)
let outputs[1] = i(VLB)
let outputs[2] = i(VU0)
let outputs[3] = i(VU1)
let outputs[4] = i(VU2)
let outputs[5] = i(VU3)
let outputs[6] = i(VU4)
let outputs[7] = i(VU5)
let average = mean(outputs)
let eps_pct = (outputs / average - 1) * 100
let eps_la_pct = eps_pct[0]
let eps_lb_pct = eps_pct[1]
let eps_u0_pct = eps_pct[2]
let eps_u1_pct = eps_pct[3]
let eps_u2_pct = eps_pct[4]
let eps_u3_pct = eps_pct[5]
let eps_u4_pct = eps_pct[6]
let eps_u5_pct = eps_pct[7]

* mean against half the reference
let ratio_pct = (average / unit_current - 1) * 100
print eps_la_pct eps_lb_pct eps_u0_pct eps_u1_pct eps_u2_pct eps_u3_pct eps_u4_pct eps_u5_pct ratio_pct
.endc
.end
