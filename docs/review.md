# Review table

One row per finding of the design review of the plan (*intra-therm: design review of the
plan*, the table of findings DR-1 to DR-11), and of the second review of the plan: the
test or run that shows the finding handled, and its result. A finding whose part is not
built yet says which step brings its test; its part stands in `signoff/pending`.

## Design review of the plan

| # | finding | test or run that shows it handled | result |
|---|---|---|---|
| DR-1 | heater corner window is narrow (ss reaches 20.93 Ω at 1 µm width) | heater bench at tt/ss/ff on the drawn heater; a pytest of the hand value rsh·squares/(w − dw) against the bench within 2 % | not built: arrives with the heater (release 1, step 3) |
| DR-2 | the heater must carry its 0.2 A pulse | a datasheet hand thermal estimate; a pytest that the drawn heater's metal-2 area and width meet the rule | not built: arrives with the heater (release 1, step 3) |
| DR-3 | ngspice drops res_xhigh_po's temperature coefficient | `test_xhigh_po_follows_its_card_temperature_coefficient` (one 0.69 µm × 20 µm segment at −40/27/125 °C against the card's tc1 = −2.47e-3/K, tc2 = 2.7e-6/K², referred to the card's tnom of 25 °C), a strict expected failure listed below; `test_simulated_xhigh_po_is_flat_over_temperature` holds the present behaviour (flat within 0.5 %); the datasheet side run with Rb's TC written explicitly is not made yet | the first xfails and the second passes (`make test`, commit e324b91); side run open (release 1, step 6) |
| DR-4 | the supply row cannot catch a shorted Rb segment at natural currents | two fault entries (supply row: expected miss with its numbers; the operating-point goal `supply.iu_ua`) | not built: arrives with the front-end top layout (release 1, step 6) |
| DR-5 | a dead core passes the supply row | own rows of the configuration: `unit_current` (`supply.iu_ua` in 0.20…0.80 µA at every corner, −40/27/125 °C) and `startup_fast_ramp`, `startup_slow_ramp` (ramps of 1 µs and 1 ms at every corner, −40 and 125 °C); no `.nodeset` or `.ic` in any bench; the planted fault `start_up_removed` (injector and tail floor taken out) | on the schematic: every row met, the fault caught by the fast-ramp row (`bash .ci/run`, commit e324b91). ngspice's DC solution finds the running loop even with no start-up, so the power-up rows, not the operating point, carry the check (the sizing study, start-up section) |
| DR-6 | the mis-sized PNP of the spread fault can crash or stay inert | the skipped-rotation fault with a W0p68L0p68 unit in the BJT that is "1" in three of the five remaining states; the design's σ_ε written beside the expected σ/mean | σ_ε = 1.31…1.70 % (median 1.39 %, `make mirror-mc`, commit e324b91), well above the 0.15–0.22 % the catch needs; the fault itself arrives with the sequencer (release 2). The unit generator refuses any emitter without a model (`test_a_device_without_a_model_raises`) |
| DR-7 | μ → α/X may crash the fit instead of failing a test | the μ fault and a calibration test that asserts on the residual and treats non-convergence as a failure | not built: arrives with the calibration model (release 2) |
| DR-8 | CI order and `make` target | `make` builds only; `make signoff` builds then signs off both configurations; `.ci/run` runs `make signoff`, then `make test`, then prints `signoff/pending` | `.ci/run` on a clean clone with the locked specification beside it, empty HOME: both configurations SIGNOFF OPEN, 80 tests passed, 1 expected failure (commit e324b91) |
| DR-9 | SRAM rows invisible until release 3 | `signoff/sram.toml` exists from step 1 with every cell listed without a layout; CI prints its open rows | done in release 1, step 1: `signoff run signoff/sram.toml` is SIGNOFF OPEN under `sram:spec:*` and `sram:goals:*` |
| DR-10 | CI budget undercounted | a timed whole run with a per-item table in the build record, renewed when a bench is added | renewed with the benches: a whole `.ci/run` took 151 s on 8 cores (build record, sign-off timing; commit e324b91); not yet timed on 2 cores |
| DR-11 | res_xhigh_po extracts only at five widths; the op-amp's inputs sit at 0.45–0.86 V | `signoff extract` of `rb_segments`; the op-amp's DC bench at 1.62 V/−40 °C and 1.98 V/125 °C | on the schematic: Rb uses the 0.69 µm width; the loop bench (`make loop`, commit e324b91) puts the op-amp's inputs at 0.546…0.830 V over every corner, −40…125 °C, with the tail source's least headroom 84 mV at ss, 1.62 V, −40 °C (sizing study). The extraction check arrives with `rb_segments` (step 3), the op-amp's own DC bench with `bias_amp` (step 4) |

## Second review of the plan

The cases were found by reading the plan; both concern parts not built yet, so no
simulation of our own circuit could show them today. Each rule is written where the part
will be built, and the case stands in `signoff/pending`.

| case | what it says, in short | where the rule now stands | status |
|---|---|---|---|
| 1 | The memory's two rows run without mismatch, so an array whose sense amplifier offset (σ ≈ 20 mV against 50 mV of bit-line split) or whose cells misread, disturb on read or fail to write would pass both. For 16 columns a 1.2 % per-column miss is ≈ 18 % of chips. | three own goals in the memory's configuration, each a mean/σ margin from a fixed-seed Monte Carlo at tt, sf and fs, held at 4.5 σ (a chip with 128 cells and 16 sense amplifiers good in 99.9 % of cases needs p ≤ 7.8·10⁻⁶ per cell): `sense.offset_margin_sigma`, `read.disturb_margin_sigma`, `write.margin_sigma`; the rule is also in the pending row of the SRAM cells | not built yet: open under `sram:goals:*` |
| 2 | DEM averages the six unit sources against each other but not their mean against the mirror reference, nor the op-amp's offset. Under the heater, a 2 K difference between reference and outputs shifts the unit current by ≈ 3 % and VBE by ≈ 0.9 mV (≈ 0.28 °C); calibration stores it at the hot point, and it extrapolates to ≈ 0.46 °C at 125 °C. A uniform-temperature calibration bench cannot show it. | the pending rows of the mirror, the op-amp and the front-end top: reference, bias legs and outputs on one centroid, the op-amp input pair symmetric to the heater's gradient, decided before the floorplan; the pending row of the calibration error: the calib bench applies estimated device temperature differences at the heated point only. The shortest simulation, the mirror alone with its outputs 2 K hotter than its reference (`make gradient`, commit a2e86a5), gives +0.60 %/K at tt (0.59–0.61 %/K over the corners), not the ≈ 1.5 %/K the case assumed: 2 K moves VBE by ≈ 0.31 mV, about a third of the case's figure, so ≈ 0.15 °C at 125 °C by the case's own scaling, still half the ±0.3 °C budget. The op-amp's share was not simulated | held, smaller than stated; not built yet: open under `cell:pfet_mirror`, `cell:bias_amp`, `cell:frontend` and `release2:calibration_error` |

## Listed misses

Failing test cases kept in the suite as expected failures, each with its reason:

| test | reason |
|---|---|
| `tests/test_xhigh_po_tc.py::test_xhigh_po_follows_its_card_temperature_coefficient` | DR-3: ngspice drops res_xhigh_po's temperature coefficient (its body is a behavioural resistor), so simulated Rb is flat over temperature while the card predicts 0.78 × its 27 °C value at 125 °C. Strict: it turns into a failure the day the simulator or model is mended |
