* dem: DEM-averaged dVBE over the six rotations
VDD vdd 0 PWL(0 0 1u {vdd})
.include benches/dem_states.sp
Xdut vdd 0 ea eb d0 d1 d2 d3 d4 d5 0 0 frontend
.control
set num_threads=1

* power up and step through the states
tran 50n 90u
let dvbe_b = v(eb) - v(ea)
let dvbe_a = v(ea) - v(eb)

* average each state over the end of its window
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

* DEM average
let dvbe_mv = mean(dvbe) * 1e3
print dvbe_mv
.endc
.end
