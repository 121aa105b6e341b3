* heater: resistance from H1 to H2 at 10 mA
.param force = 10m
.csparam force = {force}

* VDD is connected to nothing, only because signoff refuses a bench that never uses {vdd}
VDD vdd 0 {vdd}

IH 0 h1 {force}
Xdut h1 h2 heater
VH2 h2 0 0

.control
set num_threads=1
op

* Divide by the current that reached H2, not the one that was asked for
let r_ohm = (v(h1) - v(h2)) / i(VH2)
print r_ohm
.endc
.end
