* stb_top: return ratio of the PTAT bias loop on the whole extracted top cell
* The stb_top command includes this after the models and a copy of the extracted front end
* whose second-stage drain is brought out as PG_AMP beside the gate line PG.
* Keep ngspice's gmin stepping here. With source stepping alone the whole top cell at tt,
* -40 C passed the operating-point check and then solved the AC analysis's own operating
* point elsewhere, with no loop gain.
.option keepopinfo
VDD vdd 0 {vdd}
VD0 d0 0 {vdd}
VD1 d1 0 0
VD2 d2 0 0
VD3 d3 0 0
VD4 d4 0 0
VD5 d5 0 0

* front end, loop opened between the second stage and the gate line
Xfe vdd 0 ea eb d0 d1 d2 d3 d4 d5 0 0 pg pg_amp frontend_opened

* injection sources
.param step = 10n
.csparam step = {step}
VINJ pg pg_amp dc 0 ac 1
IINJ 0 pg_amp dc 0 ac 0 pulse(0 {step} 10u 10n 10n 1 1)

.control
set num_threads=1

* record the operating point for the post's check
op
let offset_mv = (v(xfe.e1) - v(xfe.rt)) * 1e3
let headroom_v = v(vdd) - v(xfe.rt)
print offset_mv headroom_v
echo analysis offset_mv headroom_v > operating_point.txt
echo op $&offset_mv $&headroom_v >> operating_point.txt

* inject voltage
* Each AC run solves its own operating point, which ngspice's fallbacks can place elsewhere
* than the one checked above, so keepopinfo keeps it and each is recorded too.
ac dec 20 1 10g
set voltage_run = $curplot
setplot previous
let offset_mv = (v(xfe.e1) - v(xfe.rt)) * 1e3
let headroom_v = v(vdd) - v(xfe.rt)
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
let offset_mv = (v(xfe.e1) - v(xfe.rt)) * 1e3
let headroom_v = v(vdd) - v(xfe.rt)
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
option reltol=1e-6
tran 10n 40u
meas tran before find i(VINJ) at=9.9u
meas tran e1_before find v(xfe.e1) at=9.9u
meas tran rt_before find v(xfe.rt) at=9.9u
meas tran vdd_before find v(vdd) at=9.9u
let offset_mv = (e1_before - rt_before) * 1e3
let headroom_v = vdd_before - rt_before
echo tran $&offset_mv $&headroom_v >> operating_point.txt
meas tran settled avg i(VINJ) from=35u to=40u
meas tran peak max i(VINJ) from=10.05u to=40u
let overshoot_pct = (peak - settled) / (step + settled - before) * 100
print overshoot_pct
.endc
