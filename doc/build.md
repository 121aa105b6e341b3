# Build and sign-off record

## Layout-build benchmark

`make bench` builds every view five times into a scratch folder and prints the median
wall time. It is a benchmark to read, not a timed test.

| figure | value | run |
|---|---|---|
| build_all_s (every view) | 2.821 s | `make bench`, commit 85d5b00, 8-core machine |
| build_pnp_array_s | 0.010 s | same run |
| build_bias_pnp_s | 0.004 s | same run |
| build_rb_segments_s | 0.598 s | same run |
| build_heater_s | 0.001 s | same run |
| build_pfet_mirror_s | 0.007 s | same run |
| build_dem_switch_s | 0.002 s | same run |
| build_bias_amp_s | 0.011 s | same run |
| build_mim_array_s | 0.565 s | same run |
| build_frontend_s | 1.431 s | same run |

Nearly all of the build's time is the batch runs of Magic that draw the Rb segments and
the MIM unit. A MOS device is drawn by Magic once in a process and kept, so the medians
leave out the first build's MOS drawings. Drawn fresh, the twelve MOS sizes of
pfet_mirror, dem_switch and bias_amp took 8.65 s, and the same three cells 0.011 s once
kept (a scratch timing at commit 85d5b00, not kept).

## Sign-off timing

A whole `.ci/run` is timed on a clean clone, with the locked specification beside it and
an empty HOME, and renewed when a bench is added. The two configurations are signed off
at once. Every row of the front end is judged on the extracted top cell.

| item | two cores, seconds | eight cores, seconds |
|---|---|---|
| frontend: lock | 0 | 0 |
| frontend: drc (nine cells, top included) | 16 | 13 |
| frontend: lvs | 12 | 3 |
| frontend: pex | 11 | 3 |
| frontend: spec (supply 60 runs, startup 10, stb 15, dem 45, sweep 5 of 34 temperatures each, heater 5, rb 1) | 464 | 134 |
| frontend: faults (eight planted faults) | 373 | 97 (six faults) |
| sram: every check | 0 | 0 (no cell has a layout yet) |
| `make test` | 53 (450 tests) | 44 (398 tests) |
| whole `.ci/run`, Python environment set up included | 933 | 312 |

Runs: `taskset -c 0,1 bash .ci/run` at commit 85d5b00 on an 8-core machine held to two
cores (26.1 minutes of processor time), and `bash .ci/run` at commit 25d2006 on eight
cores (21.7 minutes of processor time), whose configuration had six faults. Both are well
inside the 60 minutes. A machine with only two cores was not tried, and it may differ in
memory bandwidth and cache.

The extracted front end is faster to simulate than the schematic was. In `make signoff`
at commit 582aa53 each power-up run took 4 to 5 s, where the 1 ms ramps at 125 °C had
taken 1.5 to 5.5 minutes each on the schematic, and each sweep took 150 to 158 s, so the
five sweeps now set the spec check's wall time. These times are read from the run folders'
file times.
