* opamp_dc: input offset, gain and tail headroom of the bias op-amp over its common mode
.option gminsteps=0
VDD vdd 0 {vdd}
VFE vfe 0 {vdd}
VD1 d1 0 0
VD2 d2 0 0
VD3 d3 0 0
VD4 d4 0 0
VD5 d5 0 0

* front end, whose gate line sets the operating point
Xfe vfe 0 ea eb vfe d1 d2 d3 d4 d5 0 0 frontend

* op-amp on its own mirror
XAMP vdd 0 pg ina inb cc tailbias sense bias_amp
XMIR vdd pg ina inb cm cm cm cm cm cm bias sense pfet_mirror
XCC  cc 0 mim_array

* bias copy to the tail, through a unity current follower
* Setting FBIAS's gain to 0 and IHOLD to the copy's current holds the tail bias still, which
* opens the positive loop from PG through the bias copy and the tail back to PG.
VCOPY bias copy 0
ECOPY copy 0 tailbias 0 1
FBIAS vdd tailbias VCOPY 1
IHOLD vdd tailbias 0

* inputs about the common mode
VCM   cm 0 0.65
VDIFF diff 0 dc 0 ac 0
EINA  ina cm diff 0 0.5
EINB  inb cm diff 0 -0.5

* gate line held at the front end's own, through 1 ohm
* The op-amp and mirror are never left to find PG alone, because with the input held they
* also solve near PG = 0.25 V, and a servo on the input converged only now and then at -40 C.
VHOLD  pg hold 0
GHOLD  hold target hold target 1
VSHIFT target 0 dc 0 ac 0

.control
set num_threads=1

* keep each common mode's figures for the post
let levels = vector(5)
let offsets = vector(5)
let gains = vector(5)
let margins = vector(5)
let pairs_a = vector(5)
let pairs_b = vector(5)
let point = 0
let fe_cm = 0
let copy_current = 0
let response = 0
let load_live = 0

* check the front end and take its common mode
op
if abs(v(xfe.e1) - v(xfe.rt)) > 5e-3 or v(vdd) - v(xfe.rt) < 0.3
  echo opamp_dc: the front end is not the running loop
  quit 1
end
let const.fe_cm = (v(xfe.e1) + v(xfe.rt)) / 2
let fe_pg = v(xfe.pg)
let fe_cm_mv = const.fe_cm * 1e3
let fe_offset_uv = (v(xfe.e1) - v(xfe.rt)) * 1e6
print fe_cm_mv fe_offset_uv

* switch the front end off once its gate line is copied
* Every later solution then holds the op-amp and mirror alone, because the front end, solved
* again and again, sometimes settled on another point or failed to converge.
alter VSHIFT dc = $&fe_pg
alter VFE dc = 0

* find the offset at the front end's own common mode
alter VCM dc = $&fe_cm
dc VDIFF -10m 10m 20u
let excess = i(VHOLD)
let last = floor(mean(excess gt 0) * length(excess) + 0.5) - 1
let next = last + 1
if last < 0 or next >= length(excess)
  echo opamp_dc: no offset within 10 mV at the front end's common mode
  quit 1
end
let offset_at_fe_cm_uv = (v(diff)[last] + 20e-6 * excess[last] / (excess[last] - excess[next])) * 1e6
print offset_at_fe_cm_uv

foreach tag 450 550 650 750 860
  let level = $tag / 1000
  alter VCM dc = $&level
  alter FBIAS gain = 1
  alter IHOLD dc = 0
  alter VDIFF acmag = 0
  alter VSHIFT acmag = 0

  * find the input at which the op-amp sinks exactly the mirror's reference
  dc VDIFF -10m 10m 20u
  let excess = i(VHOLD)
  let last = floor(mean(excess gt 0) * length(excess) + 0.5) - 1
  let next = last + 1
  if last < 0 or next >= length(excess)
    echo opamp_dc: no offset within 10 mV at $tag mV
    quit 1
  end
  let crossing = v(diff)[last] + 20e-6 * excess[last] / (excess[last] - excess[next])
  let const.offsets[const.point] = crossing * 1e6
  alter VDIFF dc = $&crossing
  op
  let offset_{$tag}_uv = const.offsets[const.point]
  let const.copy_current = i(VCOPY)

  * read the tail and input-pair headroom
  let tail_mv = (v(vdd) - v(xamp.tail)) * 1e3
  let tail_vdsat_mv = abs(@m.xamp.xmt.msky130_fd_pr__pfet_01v8_lvt[vdsat]) * 1e3
  let tail_margin_{$tag}_mv = tail_mv - tail_vdsat_mv
  let pair_a_mv = (v(xamp.tail) - v(xamp.n1)) * 1e3 - abs(@m.xamp.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]) * 1e3
  let pair_b_mv = (v(xamp.tail) - v(xamp.go)) * 1e3 - abs(@m.xamp.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]) * 1e3
  let pair_a_margin_{$tag}_mv = pair_a_mv
  let pair_b_margin_{$tag}_mv = pair_b_mv

  * estimate the gain from gm and gds
  let gm_pair = (@m.xamp.xm1.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xamp.xm2.msky130_fd_pr__pfet_01v8_lvt[gm]) / 2
  let g_go = @m.xamp.xm2.msky130_fd_pr__pfet_01v8_lvt[gds] + @m.xamp.xm4.msky130_fd_pr__nfet_01v8[gds]
  let gm_second = @m.xamp.xm5.msky130_fd_pr__nfet_01v8[gm]
  let g_pg = @m.xmir.xmr1.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xmir.xmr2.msky130_fd_pr__pfet_01v8_lvt[gm]
  let g_pg = g_pg + @m.xmir.xmr1.msky130_fd_pr__pfet_01v8_lvt[gds] + @m.xmir.xmr2.msky130_fd_pr__pfet_01v8_lvt[gds]
  let g_pg = g_pg + @m.xamp.xm5.msky130_fd_pr__nfet_01v8[gds]
  let gain_hand_{$tag}_db = db(gm_pair / g_go * gm_second / g_pg)
  print offset_{$tag}_uv tail_margin_{$tag}_mv pair_a_margin_{$tag}_mv pair_b_margin_{$tag}_mv gain_hand_{$tag}_db
  let const.levels[const.point] = $tag
  let const.margins[const.point] = tail_margin_{$tag}_mv
  let const.pairs_a[const.point] = pair_a_mv
  let const.pairs_b[const.point] = pair_b_mv

  * take the output current's response to the input
  alter VDIFF acmag = 1
  ac lin 1 1m 1m
  let const.response = real(i(VHOLD))

  * take the gate line's load with the bias line live
  alter VDIFF acmag = 0
  alter VSHIFT acmag = 1
  ac lin 1 1m 1m
  let const.load_live = -real(i(VHOLD))

  * hold the tail bias and take the load again
  alter FBIAS gain = 0
  alter IHOLD dc = $&copy_current
  ac lin 1 1m 1m
  let load = -real(i(VHOLD))
  let gain_{$tag}_vv = const.response / load
  let gain_{$tag}_db = db(abs(gain_{$tag}_vv))
  let bias_loop_{$tag} = 1 - const.load_live / load
  print gain_{$tag}_vv gain_{$tag}_db bias_loop_{$tag}
  let const.gains[const.point] = gain_{$tag}_db

  let const.point = const.point + 1
end

* write one row a common mode
setplot const
echo cm_mv offset_uv gain_db tail_margin_mv pair_a_margin_mv pair_b_margin_mv > common_mode.txt
let row = 0
while row < point
  let cm_now = levels[row]
  let offset_now = offsets[row]
  let gain_now = gains[row]
  let tail_now = margins[row]
  let pair_a_now = pairs_a[row]
  let pair_b_now = pairs_b[row]
  echo $&cm_now $&offset_now $&gain_now $&tail_now $&pair_a_now $&pair_b_now >> common_mode.txt
  let row = row + 1
end
.endc
.end
