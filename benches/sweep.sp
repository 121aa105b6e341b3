* sweep: VBE and dVBE of the front end from -40 to 125 C in 5 C steps, each DEM state
* At each temperature the block is powered up from 0 V (a 1 us ramp, no help on any
* node) and stepped through the six states (the shared DEM sequence, as in the dem
* bench); each state's dVBE and VBE (the 1-unit BJT's emitter) are averaged over the
* last 2 us of its window. (A DC temperature sweep stopped short of the solution at
* some points, and operating points solved afresh needed the solver's fall-backs.)
* dvbe_<k>_v and vbe_<k>_v go to dvbe_sweep.txt in the run's folder, a row per
* temperature; the post-processing averages the states, fits a line through the origin
* (T in kelvin) and prints dvbe_nonlin_pct with VBE and dVBE at -40, 27 and 125 C.
* dVBE is resolved to well under a microvolt: with the default reltol of 1e-3 a solution
* 0.7 mV off may stand.
.option reltol=1e-6 vntol=1e-8
VDD vdd 0 PWL(0 0 1u {vdd})
.include benches/dem_states.sp
Xdut vdd 0 ea eb d0 d1 d2 d3 d4 d5 0 0 frontend
.control
set num_threads=1
echo temp_c dvbe_0_v dvbe_1_v dvbe_2_v dvbe_3_v dvbe_4_v dvbe_5_v vbe_0_v vbe_1_v vbe_2_v vbe_3_v vbe_4_v vbe_5_v > dvbe_sweep.txt
foreach t -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105 110 115 120 125
  option temp = $t
  tran 50n 90u
  let dvbe_b = v(eb) - v(ea)
  let dvbe_a = v(ea) - v(eb)
* One scalar per state and figure, since echo substitutes whole vectors only.
  foreach k 0 1 2 3 4 5
    let stop = 40e-6 + 10e-6 * $k
    let start = stop - 2e-6
    if $k % 2 = 0
      meas tran dvbe$k avg dvbe_b from=$&start to=$&stop
      meas tran vbe$k avg v(ea) from=$&start to=$&stop
    else
      meas tran dvbe$k avg dvbe_a from=$&start to=$&stop
      meas tran vbe$k avg v(eb) from=$&start to=$&stop
    end
  end
  echo $t $&dvbe0 $&dvbe1 $&dvbe2 $&dvbe3 $&dvbe4 $&dvbe5 $&vbe0 $&vbe1 $&vbe2 $&vbe3 $&vbe4 $&vbe5 >> dvbe_sweep.txt
end
.endc
.end
