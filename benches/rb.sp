* rb: resistance of Rb from RT to RB, body on ground
.param iforce = 0.43u
.csparam iforce = {iforce}

* Rb has no supply pin, and VDD is here only because every deck must use {vdd}
VDD vdd 0 {vdd}

* force the unit current at 27 C, so that Rb drops its operating 57 mV
IRB 0 rt {iforce}
Xdut rt 0 0 rb_segments

.control
set num_threads=1
op
let rb_kohm = v(rt) / iforce / 1e3
print rb_kohm
.endc
.end
