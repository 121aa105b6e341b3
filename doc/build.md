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

## What the rows run on

Every row of the front end is judged after extraction, but not every row runs on the
extracted top cell.

| rows | judged on |
|---|---|
| `phase_margin`, `gain_margin` | the loop that `benches/stb.sp` assembles from the extracted cells |
| `rb_value` | the extracted rb_segments |
| `heater_resistance` | the extracted heater |
| `area` | the top cell's layout (its bounding box) |
| `phase_margin_top`, `gain_margin_top` | the extracted top cell, with the loop opened inside it by the `stb_top` command |
| `supply_current`, `unit_current`, `bias_ripple`, `startup_fast_ramp`, `startup_slow_ramp`, `dvbe_value`, `dvbe_spread`, `dvbe_linearity` | the extracted top cell |

## Sign-off timing

A whole `.ci/run` is timed on a clean clone, with the locked specification beside it and
an empty HOME, and renewed when a bench is added. The two configurations are signed off
at once.

| item | two cores, seconds | eight cores, seconds |
|---|---|---|
| frontend: lock | 0 | 0 |
| frontend: drc (nine cells, top included) | 25 | 18 |
| frontend: lvs | 16 | 4 |
| frontend: pex | 16 | 4 |
| frontend: spec (supply 60 runs, startup 10, stb 15, dem 45, sweep 5 of 34 temperatures each, heater 5, rb 1) | 816 | 224 |
| frontend: faults (nine planted faults) | 619 | 339 |
| sram: every check | 0 | 0 (no cell has a layout yet) |
| `make test` | 270 (524 tests) | 251 (524 tests) |
| whole `.ci/run`, Python environment set up included | 1777 | 880 |

Runs: `taskset -c 0,1 bash .ci/run` and `bash .ci/run`, both at commit 37bbc06 on clean
clones on an 8-core machine, the first held to two cores. Both are inside the 60 minutes. A
machine with only two cores was not tried, and it may differ in memory bandwidth and cache.

On two cores the heater's field solve adds about three and a half minutes to `make test`,
and about four to the faults check, where `heater_sized_on_magic_count` rebuilds the views
and solves the faulted heater. Each solve of the drawn heater takes about two minutes and 6 GB on its finest grid.
The spec check took longer than at commit 85d5b00, where the same two-core run gave 464 s.
The heater is not the cause: the ff sweep on the release-1 heater (commit ada4d1f) and on
the redrawn one took 163 and 167 s when run side by side with `signoff sim
signoff/frontend.toml sweep --corner ff`.

The extracted front end is faster to simulate than the schematic was. In `make signoff`
at commit 4ed10a6 each power-up run took 4 to 11 s, where the 1 ms ramps at 125 °C had
taken 1.5 to 5.5 minutes each on the schematic (commit ac107cb), and each sweep took 192 to
203 s. The five sweeps ran from 36 s to 239 s of the spec check's 246 s, so they set its
wall time. These times are read from the run folders' file times, on an 8-core machine
that ran the three sweeps of `make rb-tc` at the same time as the sign-off's sweeps.
