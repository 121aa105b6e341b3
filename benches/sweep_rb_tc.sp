* sweep_rb_tc: VBE and dVBE of each DEM state from -40 to 125 C with Rb's temperature coefficient written in
VDD vdd 0 PWL(0 0 1u {vdd})
.include benches/dem_states.sp

* the front end, with Rb carrying the card's temperature coefficient
.include benches/frontend_rb_card.sp

.control
set num_threads=1
echo temp_c dvbe_0_v dvbe_1_v dvbe_2_v dvbe_3_v dvbe_4_v dvbe_5_v vbe_0_v vbe_1_v vbe_2_v vbe_3_v vbe_4_v vbe_5_v rb_kohm > dvbe_sweep.txt
foreach t -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105 110 115 120 125
  option temp = $t
  tran 50n 90u
  let dvbe_b = v(eb) - v(ea)
  let dvbe_a = v(ea) - v(eb)
* Keep one scalar per state and figure, since echo substitutes whole vectors only.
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

* take Rb in state 0 as its drop over its current
  let rb_drop = v(rt) - v(rb_low)
  meas tran rb_drop_v avg rb_drop from=38u to=40u
  meas tran rb_a avg i(VRB) from=38u to=40u
  let rb_kohm = rb_drop_v / rb_a / 1e3
  echo $t $&dvbe0 $&dvbe1 $&dvbe2 $&dvbe3 $&dvbe4 $&dvbe5 $&vbe0 $&vbe1 $&vbe2 $&vbe3 $&vbe4 $&vbe5 $&rb_kohm >> dvbe_sweep.txt
end

* report the corner's tc1
let rb_tc1 = v(tc1_probe)[0]
print rb_tc1
.endc
.end
