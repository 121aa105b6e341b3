# intra-therm

intra-therm is a Python library of SKY130 layout primitives and, drawn with it, the analog
front end of a BJT temperature sensor after *A BJT-Based Temperature Sensor with a
Packaging-Robust Inaccuracy of ±0.3 °C (3σ) from −55 °C to +125 °C After Heater-Assisted
Voltage Calibration* (Yousefzadeh and Makinwa, ISSCC 2017). Two substrate PNPs run at a
1:5 collector-current ratio from six equal PTAT unit sources whose roles rotate (dynamic
element matching). An op-amp loop sets the unit current to ΔVBE/Rb of a bias PNP pair,
and a metal-2 heater surrounds the heated zone. A DEM sequencer, the calibration
arithmetic and an 8 x 16 SRAM for the trim words follow in later releases. The goal is
the smallest front end that meets the specification over corners and mismatch, clean in
DRC and LVS, after extraction.

## Getting started

You need two commands on a fresh machine.

    make signoff   # every view from source, then `signoff run` on both configurations
    make test      # the pytest suite

Both set up a Python environment in `.venv` on first use and install into it the packages
that `pyproject.toml` names: numpy, scipy, gdstk and klayout, with pytest and matplotlib as
the test and plot extras. Run `make test` after `make signoff`, because some tests read the
sign-off's runs. `make signoff` prints each configuration's lines as they arrive, tagged
`[frontend]` or `[sram]`.

Expect about 12 minutes on eight cores and 20 on two. These are the figures of the build
record (*Build and sign-off record*, Sign-off timing) for a whole `.ci/run`, which runs
`make signoff` and then `make test`: 698 s on eight cores and 1190 s on two.

### What the commands end with today

| command | result | why |
|---|---|---|
| `make signoff` | `SIGNOFF OPEN frontend` | row `heater_resistance` misses at −40 and 125 °C, out of reach for a metal-2 heater, and one planted fault, `rb_segment_shorted_supply`, is not caught by the supply row, as the design expects. Both stand in `signoff/pending` |
| `make signoff` | `SIGNOFF OPEN sram` | the memory is not built, and its rows stand in `signoff/pending` |
| `make test` | every test passes but four expected failures | `test_xhigh_po_follows_its_card_temperature_coefficient` is marked as failing, because ngspice drops the temperature coefficient of res_xhigh_po. `test_bench_meets_the_row_hot_and_cold` is marked as failing at tt and ss at 125 °C and at ff at −40 °C, where the heater misses its row |

`make signoff` fails only on a verdict of SIGNOFF FAIL or ERROR.

### Where the results are

| result | where |
|---|---|
| verdict, every check's items and figures, and the hash of every input | `build/signoff/<config>/report.json` |
| the configuration's whole output and its last line | `build/signoff/<config>.out`, `build/signoff/<config>.verdict` |
| the specification rows as a table | `build/signoff/frontend/spec/table.md` |
| every value behind the rows, with its corner and conditions | `build/signoff/frontend/spec/values.csv` |
| each simulation, with its deck (`run.sp`) and log (`run.log`) | `build/signoff/frontend/spec/<bench>/<corner>/` |

The project needs these on the machine:

- `signoff`, the machine's sign-off command, which is this project's sign-off. It judges
  DRC, LVS, extraction, the specification rows, the goals and the planted faults of
  `signoff/frontend.toml` and `signoff/sram.toml`. Only a last line of **SIGNOFF PASS**
  is signed off. SIGNOFF OPEN means that everything that fails stands in
  `signoff/pending` with its reason.
- The SKY130 process kit under `$PDK_ROOT` (sky130A), Magic, Netgen, ngspice and KLayout.
- Python 3.11 or newer and GNU make.

The specification is locked. `rsync -rl --exclude pending ../shared/lock/ .` copies it,
and `signoff run` compares the copy with the lock.

## Make targets

| target | what it does |
|---|---|
| `make` | builds the views (GDS of every drawn cell, with Magic drawing each kit device) into `build/gds` |
| `make signoff` | builds the views, then signs off both configurations at once |
| `make test` | runs the pytest suite, one line per test |
| `make check-ring` | runs the closed guard-ring check on both PNP arrays |
| `make floorplan` | draws the built front end (`build/gds/frontend.gds`) into `doc/floorplan.png`, its blocks and pins named. It never rebuilds the layout, and it fails with a message when the layout is missing (run `make` or `make signoff` first) |
| `make figures` | draws `vbe_dvbe.png`, `dvbe_residual.png` and `dvbe_mc.png` into `doc/` from the run in `build/signoff/frontend`, and prints the datasheet's tables, the DEM states' departures under mismatch among them |
| `make bench` | times the layout build |
| `make heater-field` | solves the field in the built heater's metal 2 and prints its squares, its resistance at tt, ss and ff, and its current crowding at 0.2 A |
| `make mc RUNS=300` | the dem bench on 300 mismatch samples (the specification keeps 40) |
| `make mirror-mc` | the unit sources' mismatch on 40 samples |
| `make loop` | the bias loop's operating point at every corner, supply and temperature |
| `make stb` | the bias loop's gain and margins at every corner and temperature |
| `make stb-top` | the same margins with the loop opened in the whole extracted top cell |
| `make startup-mc` | start-up of the extracted front end under 40 mismatch samples at ss and ss_res_low, −40 °C |
| `make gradient` | the unit current's shift when the mirror's outputs run 2 K hotter than its reference |
| `make opamp-dc` | the op-amp's offset, gain and headroom over its input common mode at 1.62 V, −40 °C and 1.98 V, 125 °C |
| `make rb-tc` | the supply and unit current and the temperature sweep with Rb's temperature coefficient written in, beside the same runs with the simulator's flat Rb |

The characterisation targets from `make mc` on run on the schematic and feed the sizing
study, but for `make stb-top` and `make startup-mc`, which run the extracted front end.
`make heater-field` reads the built layout. Each characterisation target writes its own
folder `build/signoff/frontend.sim.*`, because `signoff sim` empties the folder it writes. Every picture that `make
floorplan` and `make figures` draw carries a caption with the command and the commit it was
made at, marked "+ local changes" when a tracked file other than a picture differs from that
commit.

## Cells

| cell | views | status |
|---|---|---|
| `pnp_array` | schematic, layout | 3 x 3 W3p40L3p40 substrate PNPs with five dummies, shared collector strips and a closed p+ guard ring, clean in DRC, LVS and extraction |
| `bias_pnp` | schematic, layout | nine W0p68L0p68 PNPs at 1 : 8 in a 3 x 3 with a closed guard ring, clean in DRC, LVS and extraction |
| `rb_segments` | schematic, layout | four res_xhigh_po_0p69 segments around the PNP array's opening, drawn by Magic's own generator, clean in DRC, LVS and extraction |
| `heater` | schematic, layout | an 11.1 µm metal-2 strip in a double spiral around the heated zone, inside the resistance row both as extracted and by a field solve of the drawn metal, clean in DRC, LVS and extraction |
| `pfet_mirror` | schematic, layout | fourteen pfet_01v8_lvt sources from Magic's generator in one common-centroid row with dummies at both ends, clean in DRC, LVS and extraction |
| `dem_switch` | schematic, layout | a steering pair and local inverter as a tile that abuts in a row of six, clean in DRC, LVS and extraction |
| `bias_amp` | schematic, layout | the bias loop's op-amp with a cross-coupled input quad, start-up and lead-zero resistor, clean in DRC, LVS and extraction |
| `mim_array` | schematic, layout | eight cap_mim_m3_1 units of 10 x 10 µm in a 2 x 4 inside a ring of sixteen dummies, on metal 3 and 4 only, clean in DRC, LVS and extraction |
| `frontend` | schematic, layout | the whole front end inside the heater's outline, the circuits under the heater's band on li1 and met1, clean in DRC, LVS and extraction |

## Benches

| bench | what it prints |
|---|---|
| `supply` | `idd_ua` in DEM state 0, `pg_ripple_mv` on the mirror's gate line, and `iu_ua`, the unit current |
| `startup` | `iu_1us_ua` and `iu_1ms_ua`, the unit current 200 µs after a supply ramp of 1 µs or 1 ms |
| `stb` | `dc_gain_db`, `ugf_khz`, `pm_deg` and `gm_db` of the bias loop assembled from the extracted cells, `overshoot_pct` of a current step, and `predicted_overshoot_pct`, the same overshoot computed from the loop gain |
| `stb_top` | the same figures with the loop opened in the extracted top cell, a command bench (`intratherm.analysis.stb_top`) |
| `dem` | `dvbe_mv`, the DEM average at 27 °C, and each state's ΔVBE and VBE |
| `sweep` | `dvbe_nonlin_pct`, and VBE and ΔVBE at −40, 27 and 125 °C |
| `heater` | `r_ohm`, the heater's resistance at 10 mA |
| `rb` | `rb_kohm`, Rb at the unit current |
| `opamp_dc` | the op-amp's input offset, DC gain and tail and pair headroom at five input common modes from 0.45 to 0.86 V |
| `rb_tc` | `idd_ua`, `iu_ua` and `rb_kohm` with Rb a plain resistor that carries the card's temperature coefficient |
| `sweep_rb_tc` | the `sweep` bench's figures with the same plain Rb |
| `mirror`, `loop`, `gradient` | characterisation only |

The `stb`, `sweep` and `opamp_dc` figures are computed from the run's own files by
`intratherm.analysis.stb`, `intratherm.analysis.sweep` and `intratherm.analysis.opamp_dc`.
The loop-gain post also refuses a run unless the operating point of every analysis is the
running loop. Every cell, bench and planted
fault that is not built yet stands in `signoff/pending`.

## Layout of the repository

| folder | what it holds |
|---|---|
| `intratherm/` | the library: layers and rule values, the drawing vocabulary, one generator per cell, the closed guard-ring check, the bench post-processing, the heater's field solve and the view build |
| `cells/` | one SPICE subcircuit per cell |
| `magic/` | the Tcl script with which Magic draws each kit device in batch |
| `benches/` | the ngspice decks that `signoff` runs |
| `signoff/` | the two sign-off configurations, the copied locked limits and the pending list |
| `tests/` | the pytest suite, with `cases/` for the inputs we write and `faults/` for the planted-fault patches |
| `doc/` | the sizing study, the datasheet, the design review record, the build record and the release notes |
