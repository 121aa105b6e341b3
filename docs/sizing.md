# Sizing study of the front end (schematic)

How each size of the front end was chosen, and the run that justifies it. All figures
are from the schematic (the cells are not laid out yet), ngspice 45 with the kit's
combined models, through `signoff`. Unless a row says otherwise, a figure comes from
`bash .ci/run` (which runs `signoff run signoff/frontend.toml`) at commit e324b91 on an
8-core machine; "make X" names a characterisation target run on the same cells (make mc
and make mirror-mc at e324b91; make loop at 52cb2e7, whose loop bench also prints the
voltage across Rb and whose cells are those of e324b91).

## The circuit

| block | cell | devices and sizes |
|---|---|---|
| sensing pair | `pnp_array` | Q_A, Q_B: two W3p40L3p40 units each, 5 dummies |
| bias pair | `bias_pnp` | W0p68L0p68, 1 : 8 (the centre unit against the eight around it) |
| Rb | `rb_segments` | 4 x res_xhigh_po_0p69, l = 10.5 um each, in series |
| mirror | `pfet_mirror` | 9 x pfet_01v8_lvt W = 1 um, L = 8 um: reference (diode), 2 bias legs, 6 DEM units; 2 dummies |
| DEM steering | `dem_switch` x 6 | 2 x pfet_01v8_lvt W = 2, L = 0.35 (switches), inverter nfet/pfet W = 0.42, L = 0.15 |
| op-amp | `bias_amp` | input pair pfet_01v8_lvt W = 8, L = 4; loads and second stage nfet_01v8 W = 2, L = 8; tail: mirror copy (lvt W = 2, L = 8) plus a floor of 3 x pfet_01v8 W = 1, L = 20 in series |
| start-up | `bias_amp` | sense copy lvt W = 1, L = 8; pull-down nfet W = 4, L = 0.15 held off; injector pfet W = 0.42, L = 1; hold capacitor nfet W = 5, L = 5 |
| compensation | `mim_array` | 4 x cap_mim_m3_1 10 x 10 um on the op-amp's first-stage output |
| heater | `heater` | res_generic_m2 w = 11 um, l = 1489.46 um (16.85 ohm at tt, 27 C) |

The PTAT loop: the op-amp forces the emitter of the 1-unit bias PNP (INA) and the top
of Rb (INB, above the 8-unit PNP) equal, so I_u = dVBE_b / Rb with dVBE_b = (kT/q) ln 8.
Its first stage drives an nfet that sinks the mirror's reference current; the mirror's
gate line PG feeds the two bias legs, the op-amp's tail, and the six DEM units. A
first stage driving PG directly was tried first: at 125 C its output sat 0.15 V from the
input pair's tail, the pair left saturation, and the inputs stood 17 mV apart (a 24 %
current error); the second stage puts the first stage's output at the load's own gate
voltage.

## Unit current I_u and the bias pair

I_u is set at about 0.42 uA at 27 C (tt): the "1" BJT then runs 0.21 uA per device and
the "5" BJT 1.05 uA per device, where the architecture's probe gave about 0.13 % of
nonlinearity with ideal sources (architecture, section 3.3).

| figure | value | run |
|---|---|---|
| I_u at 1.8 V, tt, -40 / 27 / 125 C | 0.328 / 0.425 / 0.564 uA | supply bench, row unit_current |
| I_u over all corners and temperatures at 1.8 V | 0.286 (ss, -40 C) ... 0.665 uA (ff, 125 C) | same |
| ratio 125 C / 27 C (tt) | 1.326 (398 K / 300 K = 1.327: PTAT) | same |
| dVBE_b across Rb, tt, -40 / 27 / 125 C | 43.48 / 56.31 / 74.64 mV | `make loop` |
| Rb (derived: dVBE_b / I_u, tt, 27 C) | 132 kohm | `make loop` and the supply bench |
| sigma of I_u under mismatch (from the op-amp's input offset, sigma 2.8 mV, against dVBE_b = 56 mV) | about 5 % | `signoff sim signoff/frontend.toml loop --schematic --samples 40` |

N_seg = 4: each segment is a quarter of Rb, so a short across one raises the current by a
third (architecture, section 8), which leaves the operating-point window at ff, 125 C
(below). Rb sits at the extractable width 0.69 um (design review, DR-11).

Simulated Rb is flat over temperature (design review, DR-3; the listed expected failure
in the review table): on silicon the card's tc1 of about -2.47e-3/K would raise the hot
current by about a quarter.

## Supply current (row supply_current, at most 25 uA at 1.8 V)

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 3.79 uA | 4.93 uA | 6.51 uA |
| ss | 3.26 uA | 4.29 uA | 5.69 uA |
| ff | 4.46 uA | 5.77 uA | 7.63 uA |

Worst 7.63 uA (ff, 125 C): margin 17.4 uA (70 %). The plan budgets the silicon worst at
about 1.95 x the simulated typical (4.93 uA here, so about 9.6 uA on silicon), still
under the limit. The typical current (4.93 uA) is under the plan's 12.8 uA ceiling.
Run: `bash .ci/run`, commit e324b91.

## Mirror and DEM switches

| figure | value | run |
|---|---|---|
| sigma_eps, each unit's deviation from the mean of the eight outputs | 1.31 ... 1.70 % (median 1.39 %) | `make mirror-mc` (40 samples) |
| sigma of the outputs' mean against the reference | 1.82 % | same |
| least drain-source headroom of a DEM unit source (the one on the 5-unit BJT) | 811 mV (ss, 1.62 V, -40 C) | `make loop` |

The units are pfet_01v8_lvt, not the plan's pfet_01v8: with pfet_01v8 units (and the
first, single-stage op-amp) the gate line sat at 0.52 V at 1.8 V and 27 C, 1.28 V of
source-gate drive for 0.41 uA. At 1.62 V and -40 C that leaves a few hundred millivolts
for whatever drives the gate line (an estimate from the 27 C run; the final two-stage
op-amp was not simulated with pfet_01v8 units). No cascode: the spread and linearity rows are
met without one (margins below), and the 811 mV of headroom would take one if the
extracted layout eats those margins.

sigma_eps of about 1.4 % is inside the range the plan calls harmless for DEM (up to about
3 %: second-order residual 0.17 sigma_eps^2 = 3.3e-5) and well above the 0.15-0.22 % that
the skipped-rotation fault needs in order to be caught (design review, DR-6). The switches
are lvt devices: with pfet_01v8 switches (W = 1, L = 0.5) the drop across a switch was
0.45 V at 27 C and pushed the unit sources towards the triode region at 1.62 V.

## The op-amp's inputs (design review, DR-11)

| corner, supply, temperature | INA | INB | INA - INB | tail headroom |
|---|---|---|---|---|
| ss, 1.62 V, -40 C | 830.4 mV | 830.2 mV | +144 uV | 84 mV |
| tt, 1.8 V, 27 C | 719.0 mV | 719.1 mV | -117 uV | 435 mV |
| ff, 1.98 V, 125 C | 545.6 mV | 545.8 mV | -260 uV | 898 mV |

Run: `make loop` (every corner at its own supply). The inputs span 0.546 ... 0.830 V. The
tightest point is the tail source at ss, 1.62 V, -40 C: 84 mV across it, about four
thermal voltages, where it still regulates (the offset there is 144 uV). Under mismatch
the input offset has sigma 2.8 mV (40 samples, tt), mostly from the input pair; it moves
the current level, not dVBE of the sensing pair.

## Start-up (design review, DR-5)

No bench sets `.nodeset` or `.ic` on the loop.

| figure | value | run |
|---|---|---|
| I_u 200 us after a 1 us supply ramp, every corner at -40 and 125 C | 0.284 ... 0.666 uA | row startup_fast_ramp |
| the same after a 1 ms ramp | 0.284 ... 0.666 uA | row startup_slow_ramp |
| with injector and tail floor removed (planted fault start_up_removed) | the power-up row fails | faults check |

Two things were learned on the way, each shown by a transient at ss, -40 C and ff, -40 C:
without the hold capacitor, the sense node K rose with the supply through the injector's
gate and the copy's drain, and leakage alone took tens of microseconds to pull it down;
and after the injector's kick the loop could swing through zero current and freeze,
since the op-amp's tail is a mirror copy. The tail floor keeps the first stage alive, so
the loop comes back. The DC operating point alone cannot show a dead core here: ngspice
finds the running loop even with no start-up at all (the planted fault shows it), so the
power-up rows carry the check.

## Operating-point window (row unit_current)

The window 0.20 ... 0.80 uA holds I_u at every corner and temperature of the supply row
(0.286 ... 0.665 uA: the least 43 % above the floor, the greatest 17 % under the
ceiling). A shorted Rb segment raises I_u by a third: 0.887 uA at ff, 125 C, outside
the window; a dead core gives 0.
The window is judged without mismatch, as the supply row is.

## dVBE: spread and linearity

| figure | value | limit | run |
|---|---|---|---|
| DEM-averaged dVBE, 27 C, tt | 42.11 mV | | dem bench |
| sigma/mean of the DEM average, 40 samples | 6.45e-5 | 5e-4 (margin 7.7 x) | row dvbe_spread |
| sigma/mean, 300 samples | 5.87e-5 | 5e-4 | `make mc RUNS=300` |
| spread of the six single states, sigma | 0.44 mV (about 1 %) | | same |
| nonlinearity, tt / ss / ff | 0.127 / 0.104 / 0.153 % (worst at 125 C) | 0.3 % (margin 0.147 points at ff) | row dvbe_linearity |
| dVBE at -40 / 27 / 125 C, tt | 32.69 / 42.11 / 55.97 mV | | sweep bench |
| VBE of the 1-unit BJT at -40 / 27 / 125 C, tt | 767.4 / 639.1 / 440.6 mV | | sweep bench |
| slope of the line through the origin, tt | 140.39 uV/K | | sweep bench |

DEM brings the single-state spread of about 1 % down to 6e-5: the unit sources' mismatch
and the PNPs' cancel to first order, as the plan expects. The dem and sweep benches bring
the block up from 0 V and step through the six states in one transient, each state
measured over the last 2 us of its window; operating points solved afresh needed the
solver's fall-backs, which either stopped with an error on the xhigh_po body or landed
on spurious solutions in some samples.

## Not yet studied

- The loop's stability is seen only in power-up transients: the startup bench reads the
  current 200 us after the ramp, and ad-hoc transients run while sizing and not kept
  (tt at 27 C and -40 C, ss and ff at -40 C and 125 C) settled within 10 us; no bench
  records the settling, the loop gain or the phase margin yet.
- Layout parasitics, the heater's gradient (second plan review, case 2) and Rb's
  temperature coefficient on silicon (DR-3) are not in these figures.
