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

The same script held to two cores (`taskset -c 0,1 bash .ci/run`, empty HOME, commit
52cb2e7, whose benches and cells are those of e324b91): spec 165.2 s, faults 13.8 s,
drc 7.0 s, lvs and pex 1.3 s each, `make test` 5.7 s, whole run 208 s, well inside the
60 minutes. The machine had eight cores, of which the run was allowed two; a machine
with only two may differ in memory bandwidth and cache.
