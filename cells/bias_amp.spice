* bias_amp: the PTAT loop's op-amp and its start-up (architecture, section 4).
* First stage: pfet_01v8_lvt input pair (the inputs sit at 0.45..0.86 V), nfet mirror
* load, tail from a copy of the PTAT mirror (two units) and a floor of its own: three
* long pfets in series (0.16 to 0.53 uA with 0.3 to 1.0 V across them, ss -40 C to
* ff 125 C) keep the stage alive when the loop swings through zero current after the
* start-up's kick, so that it brings the loop back instead of freezing with it.
* Second stage: an nfet that sinks the mirror's reference current from PG. It is sized
* like the load nfets and runs at their current, so the first stage's output GO sits
* near the load's own gate voltage and the systematic offset stays under 0.3 mV (the
* floor unbalances the stage slightly). When the Rb side INB rises above the 1-unit
* side INA, GO falls, the reference current falls, PG rises and the PTAT current falls.
* The compensation capacitor hangs on GO (a port, so that the MIM array can sit apart).
* Start-up: a mirror copy charges K once the core runs. While the core is dead, that copy
* carries only its off-state leakage, and the wide pull-down, an nfet held off, leaks far
* more: K stays low and the injector, a pfet, lifts GO towards VDD. The compensation
* capacitor keeps that charge, so the second stage pulls PG down and the mirror turns on
* hard; the loop then brings GO back to its operating point. Once the core runs, the
* copy's unit current holds K at VDD and the injector is off: the start-up carries only
* off-state leakage while the core runs. An nfet used as a capacitor holds K near 0 V
* while the supply rises: without it, the injector's gate and the copy's drain couple K
* up with the supply, and only leakage, too slow for a power-up, would pull it down.
* Ports: VDD VSS PG INA INB GO
.subckt bias_amp VDD VSS PG INA INB GO
XMT  TAIL PG   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8
XMF1 F1   VSS  VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=20
XMF2 F2   VSS  F1   VDD sky130_fd_pr__pfet_01v8 w=1 l=20
XMF3 TAIL VSS  F2   VDD sky130_fd_pr__pfet_01v8 w=1 l=20
XM1  N1   INA  TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4
XM2  GO   INB  TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4
XM3  N1   N1   VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=8
XM4  GO   N1   VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=8
XM5  PG   GO   VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=8
XMS  K    PG   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8
XMPD K    VSS  VSS  VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
XMJ  GO   K    VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1
XMCK VSS  K    VSS  VSS sky130_fd_pr__nfet_01v8 w=5 l=5
.ends bias_amp
