* sweep_rb_tc: VBE and dVBE of each DEM state from -40 to 125 C with Rb's temperature coefficient written in
VDD vdd 0 PWL(0 0 1u {vdd})
.include benches/dem_states.sp

* Rb as a plain resistor with the card's own tc1, tc2 and tnom
* ngspice leaves both coefficients out of res_xhigh_po's behavioural body, so this run puts
* them back. rb_nominal is Rb as the rb bench measures it at tt, and another corner takes its
* own value with --at rb_nominal. tc1 follows the corner's sheet resistance.
.param rb_nominal = 132.479k
.param rb_tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}
.param rb_tc2 = 2.7e-6
.model rb_card r tnom=25 tc1={rb_tc1} tc2={rb_tc2}
VTC1 tc1_probe 0 {rb_tc1}

* the front end, with Rb replaced and the heater left out
XQ    ea eb 0 0 pnp_array
XBQ   e1 e8 0 bias_pnp
RB    rt rb_low rb_card r={rb_nominal}
VRB   rb_low e8 0
XAMP  vdd 0 pg e1 rt cc bias sense bias_amp
XMIR  vdd pg e1 rt u0 u1 u2 u3 u4 u5 bias sense pfet_mirror
XCC   cc 0 mim_array
XSW0  vdd 0 u0 d0 ea eb dem_switch
XSW1  vdd 0 u1 d1 ea eb dem_switch
XSW2  vdd 0 u2 d2 ea eb dem_switch
XSW3  vdd 0 u3 d3 ea eb dem_switch
XSW4  vdd 0 u4 d4 ea eb dem_switch
XSW5  vdd 0 u5 d5 ea eb dem_switch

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
