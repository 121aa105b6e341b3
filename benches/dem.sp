* dem: DEM-averaged dVBE of the front end over the six rotations, at 27 C
* State k (architecture, section 3.2): unit k drives the 1-unit BJT, the other five the
* 5-unit BJT; the 1-unit BJT is Q_A (EA) for even k and Q_B (EB) for odd k. D[j] = 1
* steers unit j to EA. dVBE_k = V(emitter of the 5-unit BJT) - V(emitter of the 1-unit
* BJT); VBE_k is the emitter voltage of the 1-unit BJT. The DEM average is their mean.
* The block is powered up from 0 V (a 1 us ramp, no help on any node) and stepped
* through the six states (the shared DEM sequence); each state's figures are averaged
* over the last 2 us of its window, long after the emitters have settled. (A DC
* operating point solved afresh needed the solver's fall-backs, which now and then
* landed on a spurious solution.)
* Prints dvbe_mv (the average) and dvbe_<k>_mv, vbe_<k>_mv for each state.
* dVBE is resolved to well under a microvolt: with the default reltol of 1e-3 a solution
* 0.7 mV off may stand.
.option reltol=1e-6 vntol=1e-8
VDD vdd 0 PWL(0 0 1u {vdd})
.include benches/dem_states.sp
Xdut vdd 0 ea eb d0 d1 d2 d3 d4 d5 0 0 frontend
.control
set num_threads=1
tran 50n 90u
let dvbe_b = v(eb) - v(ea)
let dvbe_a = v(ea) - v(eb)
let dvbe = vector(6)
let vbe = vector(6)
foreach k 0 1 2 3 4 5
  let stop = 40e-6 + 10e-6 * $k
  let start = stop - 2e-6
  if $k % 2 = 0
    meas tran dvbe_$k avg dvbe_b from=$&start to=$&stop
    meas tran vbe_$k avg v(ea) from=$&start to=$&stop
  else
    meas tran dvbe_$k avg dvbe_a from=$&start to=$&stop
    meas tran vbe_$k avg v(eb) from=$&start to=$&stop
  end
  let dvbe[$k] = dvbe_$k
  let vbe[$k] = vbe_$k
  let dvbe_k_mv = dvbe_$k * 1e3
  let vbe_k_mv = vbe_$k * 1e3
  echo dvbe_{$k}_mv = $&dvbe_k_mv
  echo vbe_{$k}_mv = $&vbe_k_mv
end
let dvbe_mv = mean(dvbe) * 1e3
print dvbe_mv
.endc
.end
