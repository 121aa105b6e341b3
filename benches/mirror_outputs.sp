* mirror_outputs: the mirror's outputs held at a typical emitter voltage
.param unit_current = 0.42u
VLA la 0 0.70
VLB lb 0 0.70
VU0 u0 0 0.70
VU1 u1 0 0.70
VU2 u2 0 0.70
VU3 u3 0 0.70
VU4 u4 0 0.70
VU5 u5 0 0.70
VTAIL tail 0 0.70
VSENSE sense 0 0.70
Xmir vdd pg la lb u0 u1 u2 u3 u4 u5 tail sense pfet_mirror
