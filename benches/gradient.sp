* gradient: how much a temperature difference between the mirror's reference and its
* outputs moves the unit current (second plan review, case 2; no row)
* Operating point 1 at 27 C: the reference carries the typical unit current from an
* ideal sink and sets the gate line PG; the outputs' current is read. Operating point 2
* at 29 C: PG is held at its 27 C value (as if the reference stayed 2 K cooler than the
* outputs) and the outputs' current is read again. shift_pct_per_k is the change per
* kelvin; vbe_shift_mv_per_k is what it does to a PNP's VBE, (kT/q) ln(1 + shift).
VDD vdd 0 {vdd}
IREF pg 0 0.42u
* The hold source is open (1 T-ohm) in operating point 1 and closed in operating point 2.
VHOLD hold 0 0
RHOLD hold pg 1e12
.include benches/mirror_outputs.sp
.control
set num_threads=1
option temp = 27
op
let pg27 = v(pg)
let out27 = i(VU0) + i(VU1) + i(VU2) + i(VU3) + i(VU4) + i(VU5)
alter VHOLD dc = $&pg27
alter RHOLD resistance = 1e-3
alter IREF dc = 0
option temp = 29
op
let out29 = i(VU0) + i(VU1) + i(VU2) + i(VU3) + i(VU4) + i(VU5)
* The first operating point's figures live in its own plot, op1.
let shift_pct_per_k = (out29 / op1.out27 - 1) * 100 / 2
let vbe_shift_mv_per_k = 25.85 * ln(1 + shift_pct_per_k / 100)
print shift_pct_per_k vbe_shift_mv_per_k
.endc
.end
