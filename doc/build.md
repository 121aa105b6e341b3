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
| frontend: drc | 6 |
| frontend: lvs | 1 |
| frontend: pex | 1 |
| frontend: spec (supply 60 runs, startup 10, stb 15, dem 45, sweep 5 of 34 temperatures each) | 500 |
| frontend: faults (five planted faults) | 113 |
| sram: every check | 0 (no cell has a layout yet) |
| `make test` (232 tests) | 27 |
| whole `.ci/run`, Python environment set up included | 665 |

Run: `bash .ci/run` at commit e6542eb on an 8-core machine, while other simulations ran
beside it, so the figures are upper bounds for that machine. The spec check's wall time is
set by the 1 ms power-up ramps at 125 °C, which take 1.5 to 5.5 minutes of ngspice time
each (the sizing study's simulator notes). The run used 26.5 minutes of processor time,
so two cores need at least 13 minutes for it. It was not repeated on two cores.
