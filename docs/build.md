# Build and sign-off record

## Layout-build benchmark

`make bench` builds every view five times into a scratch folder and prints the median
wall time. It is a benchmark to read, not a timed test.

| figure | value | run |
|---|---|---|
| build_all_s (every view) | 0.014 s | `make bench`, commit 0c4f3dd, 8-core machine |
| build_pnp_array_s | 0.012 s | same run |

## Sign-off timing (design review, DR-10)

A whole `.ci/run` on a clean clone, with the two configurations signed off at once.
Renewed when a bench is added.

| item | seconds | run |
|---|---|---|
| frontend: drc | 5.2 | `bash .ci/run` with an empty HOME, commit 0c4f3dd, 8 cores |
| frontend: lvs | 0.9 | same run |
| frontend: pex | 0.9 | same run |
| frontend: faults (guard_ring_removed) | 1.7 | same run |
| frontend: spec, goals | 0.0 (no bench yet) | same run |
| sram: every check | 0.0 (no cell has a layout yet) | same run |
| whole `.ci/run`, venv install included | 33 | same run |

In that run the clone had no locked specification beside it, so the lock item was not
applicable; in CI the lock is compared.
