# Build and sign-off record

## Layout-build benchmark

`make bench` builds every view five times into a scratch folder and prints the median
wall time. It is a benchmark to read, not a timed test.

| figure | value | run |
|---|---|---|
| build_all_s (every view) | 0.594 s | `make bench`, commit 4829c12, 8-core machine |
| build_pnp_array_s | 0.012 s | same run |
| build_bias_pnp_s | 0.004 s | same run |
| build_rb_segments_s | 0.598 s | same run |
| build_heater_s | 0.001 s | same run |

Nearly all of the build's time is the batch run of Magic that draws the Rb segments.

## Sign-off timing

A whole `.ci/run` is timed on a clean clone, with the locked specification beside it and
an empty HOME, and renewed when a bench is added. The two configurations are signed off
at once.

| item | seconds |
|---|---|
| frontend: lock | 0 |
| frontend: drc (pnp_array, bias_pnp, rb_segments, heater) | 7 |
| frontend: lvs | 1 |
| frontend: pex | 1 |
| frontend: spec (supply 60 runs, startup 10, stb 15, dem 45, sweep 5 of 34 temperatures each, heater 5, rb 1) | 417 |
| frontend: faults (six planted faults) | 76 |
| sram: every check | 0 (no cell has a layout yet) |
| `make test` (302 tests) | 33 |
| whole `.ci/run`, Python environment set up included | 557 |

Run: `bash .ci/run` at commit 80ba7f9 on an 8-core machine, with another sign-off run
ending beside it in its first two minutes. The
spec check's wall time is set by the 1 ms power-up ramps at 125 °C, which take 1.5 to 5.5
minutes of ngspice time each (the sizing study's simulator notes). The run used 27.8
minutes of processor time.

The same script held to two cores (`taskset -c 0,1 bash .ci/run`, empty HOME, commit
a7b8299, whose cells and benches are those of 80ba7f9) took 823 s in all: spec 670 s,
faults 93 s, drc 8 s, lvs 9 s, pex 9 s, `make test` 29 s. That is well inside the 60 minutes. The
machine had eight cores, of which the run was allowed two, and a machine with only two
may differ in memory bandwidth and cache.
