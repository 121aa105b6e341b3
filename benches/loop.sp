* loop: operating point of the PTAT bias loop, for the sizing study (no row)
* DEM state 0. vin_a_mv and vin_b_mv are the op-amp's inputs (the 1-unit bias PNP's
* emitter and the top of Rb), offset_uv their difference, which the loop's gain and the
* op-amp's systematic offset leave. tail_mv is the op-amp tail source's drain-source
* headroom, unit_mv that of a DEM unit source driving the 5-unit BJT (the least), pg_v
* and go_v the mirror gate and the first-stage output, k_v the start-up's sense node,
* dvbe_b_mv the bias pair's dVBE that Rb carries.
VDD vdd 0 {vdd}
VD0 d0 0 {vdd}
VD1 d1 0 0
VD2 d2 0 0
VD3 d3 0 0
VD4 d4 0 0
VD5 d5 0 0
Xdut vdd 0 ea eb d0 d1 d2 d3 d4 d5 0 0 frontend
.control
set num_threads=1
op
let vin_a_mv = v(xdut.e1) * 1e3
let vin_b_mv = v(xdut.rt) * 1e3
let offset_uv = (v(xdut.e1) - v(xdut.rt)) * 1e6
let tail_mv = (v(vdd) - v(xdut.xamp.tail)) * 1e3
let unit_mv = (v(vdd) - v(xdut.u1)) * 1e3
let pg_v = v(xdut.pg)
let go_v = v(xdut.go)
let k_v = v(xdut.xamp.k)
let dvbe_b_mv = (v(xdut.rt) - v(xdut.e8)) * 1e3
print vin_a_mv vin_b_mv offset_uv tail_mv unit_mv pg_v go_v k_v dvbe_b_mv
.endc
.end
