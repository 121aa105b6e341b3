* loop: operating point of the PTAT bias loop
.option gminsteps=0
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

* op-amp inputs
let vin_a_mv = v(xdut.e1) * 1e3
let vin_b_mv = v(xdut.rt) * 1e3
let offset_uv = (v(xdut.e1) - v(xdut.rt)) * 1e6
let dvbe_b_mv = (v(xdut.rt) - v(xdut.e8)) * 1e3

* headroom of the tail copies and of a DEM unit on the 5-unit BJT
let tail_mv = (v(vdd) - v(xdut.xamp.tail)) * 1e3
let tail_vdsat_mv = abs(@m.xdut.xamp.xmt.msky130_fd_pr__pfet_01v8_lvt[vdsat]) * 1e3
let tail_margin_mv = tail_mv - tail_vdsat_mv
let unit_mv = (v(vdd) - v(xdut.u1)) * 1e3
let unit_vdsat_mv = abs(@m.xdut.xmir.xmu1.msky130_fd_pr__pfet_01v8_lvt[vdsat]) * 1e3

* internal nodes
let pg_v = v(xdut.pg)
let go_v = v(xdut.xamp.go)
let sense_v = v(xdut.sense)
print vin_a_mv vin_b_mv offset_uv dvbe_b_mv tail_mv tail_vdsat_mv tail_margin_mv unit_mv unit_vdsat_mv pg_v go_v sense_v
.endc
.end
