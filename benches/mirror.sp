* mirror: mismatch of the PTAT mirror's unit sources, on the mirror alone
* The reference carries the typical unit current from an ideal sink; the eight outputs
* (two bias legs, six DEM units) are held at 0.70 V, a typical emitter voltage at 27 C,
* by ammeter sources. eps_<out>_pct is each output's deviation from their mean, and
* ratio_pct the mean's deviation from the reference current. Run with mismatch samples
* (make mirror-mc) to read the unit sources' sigma_eps.
VDD vdd 0 {vdd}
IREF pg 0 0.42u
.include benches/mirror_outputs.sp
.control
set num_threads=1
op
let outputs = vector(8)
let outputs[0] = i(VLA)
let outputs[1] = i(VLB)
let outputs[2] = i(VU0)
let outputs[3] = i(VU1)
let outputs[4] = i(VU2)
let outputs[5] = i(VU3)
let outputs[6] = i(VU4)
let outputs[7] = i(VU5)
let avg = mean(outputs)
let eps_pct = (outputs / avg - 1) * 100
let eps_la_pct = eps_pct[0]
let eps_lb_pct = eps_pct[1]
let eps_u0_pct = eps_pct[2]
let eps_u1_pct = eps_pct[3]
let eps_u2_pct = eps_pct[4]
let eps_u3_pct = eps_pct[5]
let eps_u4_pct = eps_pct[6]
let eps_u5_pct = eps_pct[7]
let ratio_pct = (avg / 0.42e-6 - 1) * 100
print eps_la_pct eps_lb_pct eps_u0_pct eps_u1_pct eps_u2_pct eps_u3_pct eps_u4_pct eps_u5_pct ratio_pct
.endc
.end
