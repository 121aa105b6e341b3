# intra-therm

A Python library of SKY130 layout primitives and, drawn with it, the analog front end of
a BJT temperature sensor after *A BJT-Based Temperature Sensor with a Packaging-Robust
Inaccuracy of ±0.3 °C (3σ) from −55 °C to +125 °C After Heater-Assisted Voltage
Calibration* (Yousefzadeh and Makinwa, ISSCC 2017): two substrate PNPs at a 1:5
collector-current ratio, a PTAT bias Ib = ΔVBE/Rb, six-unit dynamic element matching and
a metal-2 heater; later a DEM sequencer, the calibration arithmetic and an 8 x 16 SRAM for
the trim words. The goal is the smallest front end that meets the specification over
corners and mismatch, clean in DRC and LVS, after extraction.

## Two commands, on a fresh machine

    make signoff   # every view from source, then `signoff run` on both configurations
    make test      # the pytest suite

Both set up a Python environment in `.venv` on first use (numpy, scipy, gdstk, klayout,
pytest from PyPI). Run `make test` after `make signoff`: some tests read the sign-off's
runs. `make` alone builds the views; `make check-ring` runs the closed guard-ring check
on the PNP array; `make bench` times the layout build; `make mc RUNS=300`, `make
mirror-mc` and `make loop` are the characterisation runs of the sizing study.

## What the project needs on the machine

- **`signoff`**, the machine's sign-off command. It is this project's sign-off: it judges
  DRC, LVS, extraction, the specification rows, the project's goals and the planted faults
  of `signoff/frontend.toml` and `signoff/sram.toml`. Only a last line of
  **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that fails stands in
  `signoff/pending` with its reason.
- The SKY130 process kit under `$PDK_ROOT` (sky130A), Magic, Netgen, ngspice and KLayout.
- Python 3.11 or newer, GNU make.

## Layout of the repository

| folder | what it holds |
|---|---|
| `intratherm/` | the library: `tech.py` (layers and rule values, each named after its rule), `geometry.py` (boxes, rings, contact arrays, labels), `primitives/` (one generator per cell), `checks/ring.py` (the closed guard-ring check), `build.py` (writes `build/gds/*.gds`) |
| `cells/` | one SPICE subcircuit per cell, ports in a fixed documented order |
| `benches/` | ngspice decks run by `signoff` |
| `signoff/` | the two sign-off configurations, the copied locked limits, and `pending` |
| `tests/` | pytest; `cases/` holds inputs we write, `fixtures/` files taken from elsewhere, `faults/` the planted-fault patches |
| `docs/` | the review table and the datasheets, each figure with the run that made it |

The specification is locked: `rsync -rl --exclude pending ../shared/lock/ .` copies it,
and `signoff run` compares the copy with the lock.

## Cells

| cell | views | status |
|---|---|---|
| `pnp_array` | schematic, layout | 3 x 3 W3p40L3p40 substrate PNPs: Q_A west and east, Q_B north and south, five dummies, shared collector strips, closed p+ guard ring. Clean in DRC, LVS and extraction. Ports EA EB B VSS |
| `bias_pnp`, `rb_segments`, `pfet_mirror`, `dem_switch`, `bias_amp`, `mim_array`, `heater` | schematic | sized in the sizing study; layouts in later steps |
| `frontend` | schematic | the whole front end; every binding row but area and heater resistance met on the schematic |

| bench | what it prints |
|---|---|
| `supply` | `idd_ua` (DEM state 0) and `iu_ua`, the unit current |
| `startup` | `iu_1us_ua`, `iu_1ms_ua`: the unit current 200 us after a supply ramp |
| `dem` | `dvbe_mv`, the DEM average at 27 C, and each state's dVBE and VBE |
| `sweep` | `dvbe_nonlin_pct` and VBE, dVBE at -40, 27, 125 C (post-processing in `intratherm.analysis.sweep`) |
| `mirror`, `loop` | characterisation only: the unit sources' mismatch, the bias loop's operating point |

Every other cell, bench and planted fault of the plan stands in `signoff/pending`.
