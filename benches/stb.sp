* stb: return ratio of the PTAT bias loop, double injection at the mirror's gate line
.option gminsteps=0 keepopinfo
VDD vdd 0 {vdd}
VD0 d0 0 {vdd}
VD1 d1 0 0
VD2 d2 0 0
VD3 d3 0 0
VD4 d4 0 0
VD5 d5 0 0

* front end, loop opened between the second stage and the mirror
XQ    ea eb 0 0 pnp_array
XBQ   e1 e8 0 bias_pnp
XRB   rt e8 0 rb_segments
XAMP  vdd 0 pg_amp e1 rt cc bias sense bias_amp
XMIR  vdd pg e1 rt u0 u1 u2 u3 u4 u5 bias sense pfet_mirror
XCC   cc 0 mim_array
XSW0  vdd 0 u0 d0 ea eb dem_switch
XSW1  vdd 0 u1 d1 ea eb dem_switch
XSW2  vdd 0 u2 d2 ea eb dem_switch
XSW3  vdd 0 u3 d3 ea eb dem_switch
XSW4  vdd 0 u4 d4 ea eb dem_switch
XSW5  vdd 0 u5 d5 ea eb dem_switch

* added wiring capacitance, zero unless swept
* Put the gate line's share on the mirror side, so that the step still follows T/(1+T).
.param wire_c = 0
CWPG pg 0 {3*wire_c}
CWA e1 0 {wire_c}
CWB rt 0 {wire_c}

* injection sources
.param step = 10n
.csparam step = {step}
VINJ pg pg_amp dc 0 ac 1
IINJ 0 pg_amp dc 0 ac 0 pulse(0 {step} 10u 10n 10n 1 1)

.control
set num_threads=1

* record the operating point for the post's check
op
let offset_mv = (v(e1) - v(rt)) * 1e3
let headroom_v = v(vdd) - v(rt)
print offset_mv headroom_v
echo analysis offset_mv headroom_v > operating_point.txt
echo op $&offset_mv $&headroom_v >> operating_point.txt

* inject voltage
* Each AC run solves its own operating point, which ngspice's fallbacks can place elsewhere
* than the one checked above, so keepopinfo keeps it and each is recorded too.
ac dec 20 1 10g
set voltage_run = $curplot
setplot previous
let offset_mv = (v(e1) - v(rt)) * 1e3
let headroom_v = v(vdd) - v(rt)
echo ac_voltage $&offset_mv $&headroom_v >> operating_point.txt
setplot $voltage_run
let v_amp = v(pg_amp)
let v_mirror = v(pg)

* inject current
alter VINJ acmag = 0
alter IINJ acmag = 1
ac dec 20 1 10g
set current_run = $curplot
setplot previous
let offset_mv = (v(e1) - v(rt)) * 1e3
let headroom_v = v(vdd) - v(rt)
echo ac_current $&offset_mv $&headroom_v >> operating_point.txt
setplot $current_run

* combine the two runs
let t_voltage = -{$voltage_run}.v_amp / {$voltage_run}.v_mirror
let i_mirror = -i(VINJ)
let t_current = (1 - i_mirror) / i_mirror
let t = (t_voltage * t_current - 1) / (t_voltage + t_current + 2)
let t_re = real(t)
let t_im = imag(t)
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt t_re t_im

* step the injected current
* The second stage takes the step less what flows into the mirror through VINJ, so its
* share follows T/(1+T), whose overshoot the phase margin predicts.
option reltol=1e-6
tran 10n 40u
meas tran before find i(VINJ) at=9.9u
meas tran e1_before find v(e1) at=9.9u
meas tran rt_before find v(rt) at=9.9u
meas tran vdd_before find v(vdd) at=9.9u
let offset_mv = (e1_before - rt_before) * 1e3
let headroom_v = vdd_before - rt_before
echo tran $&offset_mv $&headroom_v >> operating_point.txt
meas tran settled avg i(VINJ) from=35u to=40u
meas tran peak max i(VINJ) from=10.05u to=40u
let overshoot_pct = (peak - settled) / (step + settled - before) * 100
print overshoot_pct
.endc
.end
