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
| frontend: lock | 1 | 0 |
| frontend: drc (nine cells, top included) | 18 | 17 |
| frontend: lvs | 11 | 3 |
| frontend: pex | 11 | 3 |
| frontend: spec (supply 60 runs, startup 10, stb 15, stb_top 15, dem 45, sweep 5 of 34 temperatures each, heater 5, rb 1) | 582 | 188 |
| frontend: faults (ten planted faults) | 380 | 251 |
| sram: every check | 0 | 0 (no cell has a layout yet) |
| `make test` | 179 (613 tests) | 204 (616 tests) |
| whole `.ci/run`, Python environment set up included | 1190 | 698 |

Runs: `taskset -c 0,1 bash .ci/run` at commit a03c4bb and `bash .ci/run` at commit c252929,
on clean clones on an 8-core machine, the first held to two cores. The commits between the
two change only the plots' captions, one post's structure and three tests. Both are inside
the 60 minutes. A machine with only two cores was not tried, and it may differ in memory
bandwidth and cache. The `make test` times are pytest's own.

From commit 3ac50a7 the heater row runs at −40, 27 and 125 °C, 15 runs where it had 5. A
whole `.ci/run` at commit 11b7577 on eight cores took 666 s (spec 146 s, faults 245 s, 630
tests passed and 4 expected failures). The two-core time was not measured again.

The same two-core run at commit 37bbc06 took 1777 s (spec 816 s, faults 619 s) with fifteen
fewer runs in the spec check and one fault fewer. Why the earlier run was slower is not
known. While the two-core run of a03c4bb ran, other simulations ran on the remaining six
cores.

Each solve of the drawn heater takes about two minutes and 6 GB on its finest grid. It runs
in `make test` and in the faults check, where `heater_sized_on_magic_count` rebuilds the
views and solves the faulted heater. In the two-core run at commit 37bbc06 it added about
three and a half minutes to `make test` and about four to the faults check. The two-core
spec check took 464 s at commit 85d5b00, before the heater was redrawn. The heater does not
slow the spec check: the ff sweep on the release-1 heater (commit ada4d1f) and on the
redrawn one took 163 and 167 s when run side by side with `signoff sim
signoff/frontend.toml sweep --corner ff`.

The extracted front end is faster to simulate than the schematic was. In `make signoff`
at commit 4ed10a6 each power-up run took 4 to 11 s, where the 1 ms ramps at 125 °C had
taken 1.5 to 5.5 minutes each on the schematic (commit ac107cb), and each sweep took 192 to
203 s. The five sweeps ran from 36 s to 239 s of the spec check's 246 s, so they set its
wall time. These times are read from the run folders' file times, on an 8-core machine
that ran the three sweeps of `make rb-tc` at the same time as the sign-off's sweeps.
