* gradient: unit current against a temperature step between mirror reference and outputs
VDD vdd 0 {vdd}
.include benches/mirror_outputs.sp
IREF pg 0 {2*unit_current}

* hold source, open in the first operating point
VHOLD hold 0 0
RHOLD hold pg 1e12

.control
set num_threads=1

* reference and outputs at 27 C
option temp = 27
op
let pg27 = v(pg)
let out27 = i(VU0) + i(VU1) + i(VU2) + i(VU3) + i(VU4) + i(VU5)

* outputs at 29 C on the 27 C gate voltage
alter VHOLD dc = $&pg27
alter RHOLD resistance = 1e-3
alter IREF dc = 0
option temp = 29
op
let out29 = i(VU0) + i(VU1) + i(VU2) + i(VU3) + i(VU4) + i(VU5)

* shift per kelvin and its effect on VBE
let shift_pct_per_k = (out29 / op1.out27 - 1) * 100 / 2
let vbe_shift_mv_per_k = 25.85 * ln(1 + shift_pct_per_k / 100)
print shift_pct_per_k vbe_shift_mv_per_k
.endc
.end
