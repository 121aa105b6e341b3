* mirror_outputs: the eight outputs of the pfet_mirror held at 0.70 V, a typical emitter
* voltage at 27 C, by ammeter sources, shared by the mirror and gradient benches; the
* mirror itself is instantiated with its gate line on node pg.
VLA la 0 0.70
VLB lb 0 0.70
VU0 u0 0 0.70
VU1 u1 0 0.70
VU2 u2 0 0.70
VU3 u3 0 0.70
VU4 u4 0 0.70
VU5 u5 0 0.70
Xmir vdd pg la lb u0 u1 u2 u3 u4 u5 pfet_mirror
