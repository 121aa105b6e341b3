* dem: DEM-averaged dVBE of the front end over the six rotations, at 27 C
* State k (architecture, section 3.2): unit k drives the 1-unit BJT, the other five the
* 5-unit BJT; the 1-unit BJT is Q_A (EA) for even k and Q_B (EB) for odd k. D[j] = 1
* steers unit j to EA. dVBE_k = V(emitter of the 5-unit BJT) - V(emitter of the 1-unit
* BJT); VBE_k is the emitter voltage of the 1-unit BJT. The DEM average is their mean.
* Prints dvbe_mv (the average) and dvbe_<k>_mv, vbe_<k>_mv for each state.
.param state = 0
.func even(k) = {floor(k/2)*2 == k}
.func steer(j) = {(j == state) == even(state) ? 1 : 0}
* dVBE is resolved to well under a microvolt: with the default reltol of 1e-3 a solution
* 0.7 mV off may stand. (The sweep bench sets plain gmin stepping as well; here, from
* 27 C, that drove the xhigh_po body's voltage coefficient out of range in one sample
* of 300, while ngspice's default stepping served all 300.)
.option reltol=1e-6 vntol=1e-8
VDD vdd 0 {vdd}
VD0 d0 0 {vdd*steer(0)}
VD1 d1 0 {vdd*steer(1)}
VD2 d2 0 {vdd*steer(2)}
VD3 d3 0 {vdd*steer(3)}
VD4 d4 0 {vdd*steer(4)}
VD5 d5 0 {vdd*steer(5)}
Xdut vdd 0 ea eb d0 d1 d2 d3 d4 d5 0 0 frontend
.control
set num_threads=1
let dvbe = vector(6)
let vbe = vector(6)
foreach k 0 1 2 3 4 5
  alterparam state = $k
  reset
  op
  if $k % 2 = 0
    let dvbe[$k] = v(eb) - v(ea)
    let vbe[$k] = v(ea)
  else
    let dvbe[$k] = v(ea) - v(eb)
    let vbe[$k] = v(eb)
  end
  let dvbe_k_mv = dvbe[$k] * 1e3
  let vbe_k_mv = vbe[$k] * 1e3
  echo dvbe_{$k}_mv = $&dvbe_k_mv
  echo vbe_{$k}_mv = $&vbe_k_mv
end
let dvbe_mv = mean(dvbe) * 1e3
print dvbe_mv
.endc
.end
