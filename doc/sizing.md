# Sizing study of the front end

This study explains how each size of the front end was chosen and names the run that
supports it. The sizes were chosen on the schematic before the layout, so a
characterisation run here (a `make` target or a `signoff sim` command with `--schematic`)
simulates the schematic with ngspice 45 and the PDK's combined models through `signoff`. A
figure cited as a row of the specification comes from the row's own judgement, which is
made after extraction, so it describes the extracted front end. The build and sign-off
record (What the rows run on) lists the netlist that each row runs on, and the datasheet
gives the extracted front end in full.

Unless the text says otherwise, a row's figure comes from `make signoff` at commit
4ed10a6. The `stb` runs under Loop stability were made at the same commit, and every other
run named here at commit c69651c, which has the same benches and cells for those runs. All
ran on an 8-core machine. A `make` target stands for the `signoff sim` command of that
target, which writes a folder of its own. Give any other `signoff sim` command an `--out`
folder of your own, because `signoff sim` empties the folder it writes.

## The circuit

| block | cell | devices and sizes |
|---|---|---|
| sensing pair | `pnp_array` | Q_A and Q_B, two W3p40L3p40 units each, and five dummies |
| bias pair | `bias_pnp` | W0p68L0p68 units, the centre one against the eight around it (1 : 8) |
| Rb | `rb_segments` | four res_xhigh_po_0p69 segments of 10.5 µm in series |
| mirror | `pfet_mirror` | pfet_01v8_lvt units of 1/8 µm: a reference of two, two bias legs, six DEM units, an op-amp bias copy, a start-up sense copy and two dummies |
| DEM steering | `dem_switch` x 6 | pfet_01v8_lvt switches of 2/0.35 µm and an inverter of 0.42/0.15 µm |
| op-amp | `bias_amp` | input pair pfet_01v8_lvt 16/2 µm, loads nfet_01v8 1/8 µm, second stage nfet_01v8 4/8 µm |
| op-amp tail | `bias_amp` | pfet_01v8_lvt 16/1 µm on a bias line of its own (nfet mirror 2/8 µm from the bias copy), and a floor of five pfet_01v8 1/20 µm in series |
| start-up | `bias_amp` | pull-down nfet 4/0.15 µm held off, injector pfet 0.42/1 µm, hold capacitor nfet 5/5 µm |
| compensation | `bias_amp`, `mim_array` | res_high_po_0p35 of 72 µm in series with eight cap_mim_m3_1 units of 10 x 10 µm |
| heater | `heater` | res_generic_m2, 11.1 µm wide and 1553.645 µm long as Magic extracts it, in a double spiral |

## How the bias loop works

The op-amp forces the emitter of the 1-unit bias PNP (INA) and the top of Rb (INB, above
the 8-unit PNP) to the same voltage, so each unit current is I_u = (kT/q) ln 8 / Rb. The
first stage drives the gate of the second-stage nfet, which sinks the current of the
mirror's reference from the gate line PG. When INB rises above INA, the first stage's
output GO falls, the reference current falls, PG rises and the PTAT current falls.

The second stage is twice the load's width and runs at twice the load's current, so GO
sits near the load's own gate voltage. The tail floor unbalances the first stage slightly,
which leaves a systematic offset of 0.23 to 1.26 mV (`make loop`). The offset moves the
current level, not ΔVBE of the sensing pair.

The tail source has its own bias line, because a copy on PG runs in strong inversion and,
by BSIM's own saturation voltage, sat in the triode region over most of the range at
1.62 V (RV-4 in the design review record).
The bias copy on PG feeds an nfet mirror, which draws the current of a wide pfet diode in
weak inversion, and the tail copies that diode.

A core that carries no current holds itself there. Two things bring it out. The injector,
a pfet on GO, is gated by the sense node, which a mirror copy pulls up once the core runs.
While the core is dead the copy carries only off-state leakage, the wide pull-down (an
nfet held off) leaks far more, the sense node stays low and the injector lifts GO towards
VDD. The second stage then pulls PG down and the mirror turns on hard, and the loop brings
GO back. The hold capacitor keeps the sense node near 0 V while the supply rises, because
the injector's gate and the copy's drain would otherwise couple it up with the supply. The
tail floor keeps the first stage alive when the loop swings through zero current after the
kick, so that it recovers instead of freezing.

## Unit current and the bias pair

I_u is set to about 0.43 µA at 27 °C (tt). The 1-unit BJT then runs about 0.21 µA per
device and the 5-unit BJT about 1.07 µA per device, near the 0.2 µA per device at which the
plan's probe with ideal sources gave about 0.13 % of nonlinearity.

| figure | value | run |
|---|---|---|
| I_u at 1.8 V, tt, −40 / 27 / 125 °C | 0.331 / 0.428 / 0.571 µA | row `unit_current` |
| I_u over every corner, supply and temperature | 0.2861 µA (ss, 1.62 V, −40 °C) to 0.6801 µA (ff, 1.62 V, 125 °C) | row `unit_current` |
| ΔVBE_b across Rb, 1.8 V, tt, −40 / 27 / 125 °C | 43.85 / 56.80 / 75.45 mV | `make loop` |
| Rb at 27 °C, tt, extracted from the drawn segments | 132.48 kΩ | row `rb_value` |
| σ of the op-amp's input offset, 1.8 V, tt, 27 °C | 2.72 mV over 39 samples, so σ of I_u is about 4.8 % | `signoff sim signoff/frontend.toml loop --schematic --samples 40`, which voided one sample (sample 31) with an overflow in Rb's body |

Rb has four segments, so a short across one raises the current by a third, which leaves
the operating-point window at ff, 125 °C (below). Rb sits at the extractable width of
0.69 µm. ngspice keeps simulated Rb flat over temperature, while the card's tc1 of about
−2.47e-3/K would raise the hot current on silicon by about a quarter (the design review
record, DR-3).

## Supply current

The locked row holds the supply current at 1.8 V to at most 25 µA. The table gives the
row `supply_current`, on the extracted front end.

| corner | −40 °C | 27 °C | 125 °C |
|---|---|---|---|
| tt | 4.47 µA | 5.82 µA | 7.81 µA |
| ss | 3.86 µA | 5.04 µA | 6.74 µA |
| ff | 5.28 µA | 6.87 µA | 9.36 µA |
| ff_res_high | 3.97 µA | 5.15 µA | 6.98 µA |
| ss_res_low | 5.15 µA | 6.75 µA | 9.06 µA |

The worst case is 9.36 µA at ff, 125 °C, a margin of 15.6 µA (63 %). The plan budgets the
silicon worst case at about 1.95 times the simulated typical current, which gives 11.3 µA
by hand from the tt, 27 °C figure, still under the limit.

## Mirror and DEM switches

| figure | value | run |
|---|---|---|
| σ_ε, each output's deviation from the mean of the eight | 1.27 to 1.57 % | `make mirror-mc` (40 samples) |
| σ of the outputs' mean against the reference | 1.38 % | same |
| least drain-source voltage of a DEM unit, less its saturation voltage | 542 mV (ff, 1.62 V, −40 °C) | `make loop` |

The units and switches are pfet_01v8_lvt rather than the plan's pfet_01v8, because the
lvt switches drop less and leave the unit sources in saturation at 1.62 V. No cascode is
needed, because the spread and linearity rows hold with wide margins. σ_ε of about 1.4 %
lies inside the range the plan calls harmless for DEM (up to about 3 %) and well above the
0.15 to 0.22 % that the skipped-rotation fault needs to be caught (DR-6).

A heater gradient between the mirror's reference and its outputs moves the unit current
by +0.60 %/K at tt (0.59 to 0.61 %/K over the corners, `make gradient`), which is 0.155 mV
of VBE per kelvin. This is why reference, legs and outputs must share one centroid.

## The op-amp's inputs and tail

`make loop` runs every corner at 1.62, 1.8 and 1.98 V and −40, 27 and 125 °C.

| figure | value | where |
|---|---|---|
| INA | 546.0 to 830.8 mV | ff, 1.62 V, 125 °C to ss, 1.98 V, −40 °C |
| input offset (systematic) | −0.23 to −1.26 mV | ss_res_low, 1.62 V, −40 °C to ff_res_high, 1.98 V, 125 °C |
| tail drain-source voltage less its saturation voltage | 93.6 mV least | ss_res_low, 1.62 V, −40 °C |

The input pair was widened from 8/4 to 16/2 µm, which keeps its gate area and lowers its
source-gate voltage, so the tail keeps more than the 50 mV of margin it needs.

## Loop stability

The `stb` bench opens the loop between the second stage's drain and the mirror's gate line,
where every loop of the core passes once the tail and sense copies sit in the mirror, and
measures the return ratio by double injection (a series voltage and a shunt current, as in
Middlebrook's and Tian's method). The break point was chosen with two scratch decks that
are not kept, one broken at the second stage's gate, as the review did, and one at the gate
line, and nothing here rests on them. The bench's own transient step and the command bench
`stb_top` are the kept checks of the margins (below).

| corner | PM −40 / 27 / 125 °C | GM −40 / 27 / 125 °C | unity gain at 27 °C |
|---|---|---|---|
| tt | 84.7 / 82.5 / 81.9° | 37.2 / 25.8 / 22.3 dB | 425 kHz |
| ss | 87.5 / 86.3 / 85.9° | 39.2 / 29.3 / 23.6 dB | 280 kHz |
| ff | 77.8 / 77.1 / 76.9° | 25.9 / 23.8 / 21.4 dB | 610 kHz |
| ff_res_high | 85.8 / 85.3 / 85.5° | 23.8 / 21.9 / 19.6 dB | 480 kHz |
| ss_res_low | 83.0 / 80.2 / 78.5° | 40.1 / 29.6 / 24.7 dB | 388 kHz |

Run: `make stb` at commit 4ed10a6, on the schematic. DC loop gain is 35.1 to 37.6 dB. The
rows ask for at least 60° and 10 dB and run the same bench on the extracted cells.

| least margin | schematic (`make stb`) | rows `phase_margin`, `gain_margin` | to spare in the rows |
|---|---|---|---|
| phase | 76.9° (ff, 125 °C) | 77.8° (ff, 27 °C) | 17.8° |
| gain | 19.6 dB (ff_res_high, 125 °C) | 19.0 dB (ff_res_high, 125 °C) | 9.0 dB |

The compensation was chosen by these steps, each swept over the nine corner and
temperature points in scratch runs that are not kept.

1. More capacitance alone needed 16 MIM units (3.2 pF) for about 58° at ff, because the
   mirror's gate line, a pole near the unity gain, was left in place.
2. A reference of two units doubles that pole's frequency and costs one unit current.
3. A lead zero in series with the capacitor cancels most of the remaining phase. A
   res_xhigh_po lead resistor ran away in a power-up transient (the design review record,
   RV-1a), so the resistor is res_high_po, whose model is linear.
4. Eight MIM units with 72 µm of res_high_po balance the two margins. Six units with a
   larger resistor gave 71.8° and 17.0 dB, and left too little room for layout.

The room for layout was tried with `wire_c`, a capacitance the bench adds three times on
the gate line and once on each op-amp input.

| added wiring capacitance | least PM | least GM | run |
|---|---|---|---|
| none | 76.9° | 19.6 dB | `make stb` |
| 50 fF | 69.4° | 18.1 dB | `signoff sim signoff/frontend.toml stb --schematic --at wire_c=50f,100f --out build/signoff/frontend.sim.stb_wire`, commit 4ed10a6 |
| 100 fF | 62.9° | 17.6 dB | same |

The bench also steps the injected current and prints the transient's `overshoot_pct`,
while `intratherm.analysis.stb` prints `predicted_overshoot_pct`, the overshoot of
T/(1+T) computed from the AC rows. With the margins above neither overshoots (0 to
0.001 %). A loop made nearly unstable with `wire_c` = 1 pF gives the two figures something
to compare.

| corner, temperature | PM | transient | predicted from T |
|---|---|---|---|
| tt, −40 °C | 28.6° | 47.6 % | 44.8 % |
| tt, 27 °C | 21.9° | 55.2 % | 54.7 % |
| tt, 125 °C | 18.3° | 61.0 % | 60.6 % |
| ff, −40 °C | 16.1° | 64.4 % | 64.1 % |
| ff, 27 °C | 14.6° | 67.4 % | 66.9 % |
| ff, 125 °C | 12.7° | 70.7 % | 70.2 % |

Run: `signoff sim signoff/frontend.toml stb --schematic --corner tt,ff --at wire_c=1p,2p
--out build/signoff/frontend.sim.stb_ring` at commit 4ed10a6.
The transient and the prediction agree within 2.8 points, so the return ratio that the
margins are read from describes the closed loop's step. Both come from one bench and one
assembled loop, so they leave out the top cell's own wiring. The command bench `stb_top`
measures the loop on the whole extracted top cell for that reason. It copies the extracted
top cell, moves the second stage's two fingers from the gate line to a net of their own and
injects between the two, as the `stb` bench does. Its rows `phase_margin_top` and
`gain_margin_top` hold the same limits. The top cell's own wiring costs 0.9 to 2.3° of
phase margin against the `stb` rows and moves the gain margin by −6.8 to +2.5 dB, by
−1.2 dB at its least point (datasheet, "Loop margins on the whole top cell"). The
least margins on the top cell are 75.9° at ff, 27 °C and 17.8 dB at ff_res_high, 125 °C,
so the compensation keeps 15.9° and 7.8 dB to spare there.

At 2 pF the same run gives the following. The predicted figure is refused wherever the
phase margin is negative, as it must be.

| corner, temperature | PM | transient | predicted from T |
|---|---|---|---|
| tt, −40 °C | run voided, not the running loop | | |
| tt, 27 °C | 1.7° | 91.9 % | 90.4 % |
| tt, 125 °C | −2.0° | 176 % | refused |
| ff, −40 °C | −3.2° | 358 % | refused |
| ff, 27 °C | −4.8° | 1133 % | refused |
| ff, 125 °C | −6.8° | 325 % | refused |

The run at tt, −40 °C was voided by the post, because its AC analyses were taken about
another operating point (see Simulator notes).

The capacitor takes eight plates of 10 x 10 µm, 800 µm² of MIM. As drawn, the eight units
sit in a ring of dummy units and the cell covers 3142.4 µm² (71.16 x 44.16 µm, figure
`mim_array.area_um2` of `make signoff`). It lies in metal 3 and 4 over the heater's band,
so it adds nothing to the area row, whose bounding box is the heater's (19483 µm²). The
lead resistor is 72 µm of 0.35 µm poly, folded.

## Start-up

No bench sets `.nodeset` or `.ic` on the loop.

| figure | value | run |
|---|---|---|
| I_u 200 µs after a 1 µs ramp, every corner at −40 and 125 °C | 0.2861 to 0.6792 µA | row `startup_fast_ramp` |
| the same after a 1 ms ramp | 0.2861 to 0.6792 µA | row `startup_slow_ramp` |
| I_u after both ramps, 40 mismatch samples of the extracted top cell, ss, 1.62 V, −40 °C | 0.2272 µA least, 0.2885 µA mean, σ 0.0273 µA | `signoff sim signoff/frontend.toml startup --corner ss,ss_res_low --samples 40 --at temp=-40` |
| the same at ss_res_low, 1.62 V, −40 °C | 0.3109 µA least, 0.3897 µA mean, σ 0.0357 µA | same |
| with injector and tail floor removed (fault `start_up_removed`) | the fast-ramp row fails at six of its ten points, down to 3.2e-6 µA | faults check of `make signoff` |

The DC operating point alone cannot show a dead core, because ngspice finds the running
loop even with no start-up at all. The power-up rows carry the check.

Every mismatch sample starts, and after either ramp each sample settles to the same
current. The 0.20 µA floor of the row lies 3.24σ below the mean at ss and 5.31σ below it
at ss_res_low, and the least sample, at ss, sits 13.6 % above it. The op-amp's offset sets
that spread, and the row itself is judged without mismatch.

## Operating-point window and ripple

The window of 0.20 to 0.80 µA holds I_u at every corner, at 1.62, 1.8 and 1.98 V and at
−40, 27, 85 and 125 °C (0.2861 to 0.6801 µA, row `unit_current`). A shorted Rb segment
raises I_u by a third, to 0.9132 µA at ff, 1.62 V, 125 °C, outside the window (fault
`rb_segment_shorted` in the faults check of `make signoff`). A dead core gives 0.

The gate line's peak-to-peak ripple 50 to 60 µs after power-up is at most 2.2 µV, at
ss_res_low, −40 °C (row `bias_ripple`, at most 1 mV). With the compensation capacitor open
in the top cell the loop rings at up to 420 mV at ff_res_high, 125 °C, which the row
catches (fault `compensation_open_at_top`).

## ΔVBE: value, spread and linearity

| figure | value | limit | run |
|---|---|---|---|
| DEM-averaged ΔVBE, 27 °C, every corner | 42.10 to 42.13 mV | 41.69 to 42.53 mV | row `dvbe_value` |
| σ/mean of the DEM average, 40 samples | 6.48e-5 (7.7 times under the limit) | 5e-4 | row `dvbe_spread` |
| σ/mean, the same 40 samples on the schematic | 5.23e-5 | | `signoff sim signoff/frontend.toml dem --schematic --samples 40` |
| σ/mean, 300 samples, schematic | 5.20e-5 | | `make mc RUNS=300` |
| nonlinearity, tt / ss / ff / ff_res_high / ss_res_low | 0.127 / 0.103 / 0.155 / 0.108 / 0.151 %, worst at 125 °C | 0.3 % | row `dvbe_linearity` |
| ΔVBE at −40 / 27 / 125 °C, tt | 32.69 / 42.11 / 55.97 mV | | sweep bench of `make signoff` |
| VBE of the 1-unit BJT at −40 / 27 / 125 °C, tt | 767.6 / 639.3 / 441.1 mV | | sweep bench of `make signoff` |

Extraction raises the spread of the same 40 samples by about a quarter, which leaves it
far under the limit.

The ΔVBE window is the Gummel-Poon value of the card at the unit current, ±1 %. NF = 1.0009
and the reverse Early voltage of 4.3 V give η = 1.00805, so η (kT/q) ln 5 = 41.96 mV at
27 °C. The base current's share of the emitter current falls from 6.8 % to 6.4 % between
the two BJTs and high injection adds a little, which brings the hand value to 42.11 mV.
`tests/test_dvbe_hand_value.py` solves the card's equations and checks the window against
them. A steering of 2:4 in every state would give 18.1 mV by hand, outside the window. The
fault `dem_switch_inverted` swaps the outputs of the switch cell, so every one of the six
tiles steers its unit to the wrong BJT. ΔVBE then turns its sign, and the row reads −42.10
to −42.13 mV (faults check of `make signoff`).

## Heater

The heater is one res_generic_m2 strip. ngspice computes R = rsh l / (w − 2 dw) from the
card, because the instance gives no `r=`. The strip is 11.1 µm wide, because at 11.0 µm it
would carry 41.1 W/mm² at tt, just over the paper's density.

| quantity | tt | ss, res high | ff, res low |
|---|---|---|---|
| rsh | 0.124 Ω/sq | 0.143 Ω/sq | 0.105 Ω/sq |
| dw, taken off each edge | 0.0195 µm | 0.032 µm | 0.007 µm |
| effective width | 11.061 µm | 11.036 µm | 11.086 µm |
| R per square of 11.1 µm | 0.124437 Ω | 0.143829 Ω | 0.105133 Ω |

Two counts of squares must keep the row. Magic extracts the strip's centre line as its
length, so it counts a right-angle bend as one square and a U-turn across the 0.28 µm slot
as 2.025 squares. The metal carries current like 0.559 squares at a bend and 0.995 squares
at the U-turn (`intratherm.analysis.field`), so silicon reads 0.441 squares lower for each
bend and 1.030 for each U-turn. The extraction binds at ss, against the row's upper limit,
and silicon binds at ff, against its lower one. ngspice also reads no `tref`, so the bench
gives the card's value at 27 °C. The card's tref is 30 °C with tc1 = 3.161e-3 /K, so read
literally, silicon at 27 °C lies another 0.95 % lower. The heater is sized to hold the row
under both readings.

If Magic counts M squares and silicon carries F = M − D, the margins of the extraction at
ss and of silicon at ff with tref read literally are equal when
0.105133 x 0.99051 F / 13.6 − 1 = 1 − 0.143829 M / 20.4. Each square of D costs about
0.37 % of that margin, so the shape has as few bends as it can.

| shape | bends | U-turns | D | equal margin |
|---|---|---|---|---|
| four loops joined by jogs (release 1) | 18 | 4 | 12.02 squares | −0.29 %: no length keeps both |
| double spiral | 15 | 1 | 7.65 squares | 1.32 % |
| any shape with Magic's count equal to the field's | | | 0 | 4.1 % |

A double spiral needs only one U-turn, where the strip turns back on itself at the inner
end. Four rows line every side of the zone, and a fifth row under the south side takes the
lead to H2. Corners that Magic counts closer to the field were tried on scratch copies
that are not kept. With every outer corner of the release-1 strip cut at 45°, Magic
extracted l = 311 µm for its 1503 µm, and negative widths for shallower cuts. Magic's
source pairs the strip's two side walls to find its length, and a square notch at an
outer corner takes its side off l only on the wall with fewer pieces. On the other wall,
which in a spiral faces other turns of the same strip, the notch is mostly given back, so
notching every corner of the double spiral moved l by anything from +2 to −54 µm,
depending on the depth and on which corners were cut. The heater therefore keeps sharp
corners, for which Magic's l is exactly the centre line and the generator can size the
strip.

The length comes from the zone. Its west, south and north edges are set by the circuits
inside, and its east edge moves out to 25.645 µm. Each µm of it lengthens nine rows and adds
142.5 µm² of outline. The west rows stand one slot off the zone, so that the U-turn's slot
opens outside it.

| figure | tt | ss | ff |
|---|---|---|---|
| extracted, 139.968 squares (l = 1553.645 µm) | 17.417 Ω | 20.132 Ω | 14.715 Ω |
| silicon, 132.318 squares, card value | 16.465 Ω | 19.031 Ω | 13.911 Ω |
| silicon, tref read literally | 16.309 Ω | 18.851 Ω | 13.779 Ω |

The extracted values are the hand value above for Magic's count, which the heater bench
reproduces (row `heater_resistance`, and `tests/test_heater.py` within 2 %). The silicon
values are the field solve of the drawn strip (`intratherm.analysis.field`, which
`make heater-field` runs, on the heater drawn at commit c69651c). The generator's own estimate,
from 0.559 and 0.995 squares per bend and U-turn, gives 132.323 squares. The datasheet
gives the margins, the layout and the pulse rating.

### Over temperature

The row also applies at −40 and 125 °C, and no metal-2 strip meets it there. The card's
temperature factor is the same at every corner and does not depend on the strip's shape,
so every strip keeps the ratio R(125 °C)/R(−40 °C) that the datasheet gives, wider
than the 1.5 that the row allows. With the corners added, the highest value, at ss and
125 °C, is 2.27 times the lowest, at ff and −40 °C. A strip whose length sets both equally
far outside misses each limit by a factor of 1.23, and at that length silicon at ff reads
13.19 Ω at 27 °C with the card's tref read literally, under 13.6 Ω. The heater therefore
keeps the length that holds the row at 27 °C on both counts. The ratios are those of row
`heater_resistance` in `make signoff` at commit 3ac50a7, which
`test_no_strip_length_holds_the_row_hot_and_cold` holds to the card, and the silicon value
is worked out by hand from the field solve above.

Every other resistor card of the kit also rises with temperature, except res_xhigh_po,
whose negative coefficient ngspice drops. A res_xhigh_po section in series that cancels
the metal's coefficient carries more than half of the resistance and so more than half of
the pulse power, and the heater would then no longer be a metal heater.

## Simulator notes

- The `stb` and `loop` benches solve their operating point by source stepping
  (`.option gminsteps=0`), because ngspice's gmin stepping landed on a false solution
  with Rb's top at 4 V at ff, 125 °C in a scratch run that is not kept.
- Each analysis of the `stb` bench solves its own operating point. On the schematic at tt,
  −40 °C (`make stb`) the first operating point converges by source stepping, but for the
  AC analyses source stepping fails and ngspice's transient fallback finds the point. With
  `wire_c` up to 1 pF it found the running loop. At 2 pF it found another state, with the
  op-amp's inputs 36.9 mV apart and a flat return ratio of −0.10. The bench keeps each AC
  analysis's own operating point (`.option keepopinfo`) and the transient's point before
  the step, and the post refuses the run unless every one of them has the op-amp's inputs
  within 5 mV and Rb's top at least 0.3 V below VDD, so it refused this run.
- The `stb_top` bench keeps ngspice's gmin stepping. With source stepping alone the whole
  top cell at tt, −40 °C passed the first check and then solved its AC analyses about a
  state with no loop gain. The same check of every operating point guards it against a
  false solution.
- The supply bench reads the unit current with an ideal follower. The trapezoidal rule
  rings undamped around that follower, so the follower's transient integrates with Gear.
  The ripple row reads the first transient, which has no follower and keeps the
  trapezoidal rule, because Gear damps a real ringing loop at 100 ns steps.
- On the schematic the 1 ms ramp at 125 °C took 1.5 to 5.5 minutes of ngspice time (the
  startup runs of `make signoff` at commit ac107cb, before the rows ran on the extracted
  front end), because Newton needs about 26 iterations a step while the supply is between
  0.1 and 0.3 V (ngspice's `rusage` in a scratch run that is not kept). Lower gmin, Gear,
  KLU and looser tolerances each helped one corner and slowed another, so the bench keeps
  ngspice's defaults. The build and sign-off record gives the run times on the extracted
  front end.

## Not yet studied

- The heater's gradient on the op-amp's input pair, now that the pair is drawn as a
  cross-coupled quad.
