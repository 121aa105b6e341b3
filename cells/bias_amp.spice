* bias_amp: the PTAT loop's op-amp and its start-up (architecture, section 4).
* First stage: pfet_01v8_lvt input pair (the inputs sit at 0.45..0.86 V), nfet mirror
* load, tail from a copy of the PTAT mirror (two units). Second stage: an nfet that sinks
* the mirror's reference current from PG. It is sized like the load nfets and runs at
* their current, so the first stage's output GO sits at the load's own gate voltage and
* the stage has no systematic offset. When the Rb side INB rises above the 1-unit side
* INA, GO falls, the reference current falls, PG rises and the PTAT current falls.
* The compensation capacitor hangs on GO (a port, so that the MIM array can sit apart).
* Start-up: a mirror copy charges K once the core runs. While the core is dead, that copy
* carries only its off-state leakage, and the wide pull-down, an nfet held off, leaks far
* more: K stays low and the injector, a pfet, lifts GO towards VDD. The compensation
* capacitor keeps that charge, so the second stage pulls PG down and the mirror turns on
* hard; the loop then brings GO back to its operating point. Once the core runs, the
* copy's unit current holds K at VDD and the injector is off: the start-up carries only
* off-state leakage while the core runs.
* Ports: VDD VSS PG INA INB GO
.subckt bias_amp VDD VSS PG INA INB GO
XMT  TAIL PG   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8
XM1  N1   INA  TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2
XM2  GO   INB  TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2
XM3  N1   N1   VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XM4  GO   N1   VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XM5  PG   GO   VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XMS  K    PG   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8
XMPD K    VSS  VSS  VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
XMJ  GO   K    VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1
.ends bias_amp
