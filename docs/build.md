# Build and sign-off record

## Layout-build benchmark

`make bench` builds every view five times into a scratch folder and prints the median
wall time. It is a benchmark to read, not a timed test.

| figure | value | run |
|---|---|---|
| build_all_s (every view) | 0.014 s | `make bench`, commit 0c4f3dd, 8-core machine |
| build_pnp_array_s | 0.012 s | same run |

## Sign-off timing (design review, DR-10)

A whole `.ci/run` on a clean clone, with the locked specification beside it and an empty
HOME; the two configurations are signed off at once. Renewed when a bench is added.

| item | seconds | run |
|---|---|---|
| frontend: lock | 0.0 | `bash .ci/run`, commit e324b91, 8 cores |
| frontend: drc | 5.6 | same run |
| frontend: lvs | 0.9 | same run |
| frontend: pex | 0.9 | same run |
| frontend: spec (supply 9 runs, startup 6, dem 40 samples, sweep 3 of 34 temperatures each) | 110.6 | same run |
| frontend: faults (guard_ring_removed, start_up_removed) | 7.9 | same run |
| sram: every check | 0.0 (no cell has a layout yet) | same run |
| `make test` | 8.7 | same run |
| whole `.ci/run`, Python environment set up included | 151 | same run |

Not yet timed on a 2-core machine; the spec check is most of the run, and its runs are
independent, so it should scale with the cores (an estimate, not a measurement).
