# intra-therm front end: datasheet

The intra-therm front end is the bipolar core of a BJT temperature sensor in SKY130. It
follows the heater-assisted voltage calibration of *A BJT-Based Temperature Sensor with a
Packaging-Robust Inaccuracy of ±0.3 °C (3σ) from −55 °C to +125 °C After Heater-Assisted
Voltage Calibration* (Yousefzadeh and Makinwa, ISSCC 2017), called the paper below. An ADC,
which is not part of this block, converts X = VBE/ΔVBE from the two emitter voltages.

Two equal substrate PNPs, Q_A and Q_B, share a common-centroid 3 x 3 array. Six equal unit
current sources feed them, one unit into one PNP and five into the other, so that
ΔVBE = (ηkT/q) ln 5 appears between EA and EB. The DEM controls D0 … D5 rotate the sources
through six states. Every source carries the single unit once, and each PNP is the
single-unit BJT in three of the six states, so the mismatch of the sources and of the PNPs
cancels to first order in the average of the six states.

A PTAT bias loop sets the unit current to ΔVBE_b/Rb. An op-amp holds E1, the emitter of a
single bias PNP, at the voltage of RT, the top of Rb, which is in series with eight bias
PNPs in parallel. A pfet mirror feeds both legs alike, which leaves the pair's ΔVBE_b across
Rb, and copies the same current into the six units, the op-amp's tail bias and its start-up
sense. A start-up branch pulls the loop out of its zero-current state, and a MIM capacitor
compensates it. A metal-2 heater encloses the PNP array, the bias pair and Rb and heats
them for the second calibration point.

## Pins

| pin | direction | layer and place | function |
|---|---|---|---|
| VDD | supply | met1, lower edge | supply, 1.8 V nominal, 1.62 to 1.98 V over the corners |
| VSS | supply | met1, lower edge | ground, which is also the substrate and the PNP collectors |
| EA | analog output | met2, on the array's EA strap inside the heated zone | emitter of Q_A, sampled by the ADC |
| EB | analog output | met3, on the array's EB strap inside the heated zone | emitter of Q_B, sampled by the ADC |
| D0 … D5 | input, 1.8 V logic | met1, lower edge, east of the supplies | Dj steers DEM unit j, high to EA and low to EB |
| H1, H2 | heater terminals | met2 pads, H1 on the lower edge at the west corner and H2 on the east edge at the south corner | the two ends of the heater, left open in normal operation |

The emitter ports sit on the array's straps, so the switch row's current does not flow
between a port and its emitter. The states that D0 … D5 select are given under "DEM states",
and the heater's pulse rating under "Heater".

## Specification

Every binding row is met except heater_resistance. That row holds at 27 °C at every corner
and misses at −40 and 125 °C, at tt and ss when hot and at ff when cold. The row stands in
`signoff/pending`, and the section "Heater" gives its value at every point and the reason.

The table gives each row's least, nominal and greatest value over
the corners, supplies and temperatures that the row names, its margin to the nearer limit,
and the netlist and bench that judge it. The corners are tt, ss and ff and the crossing
corners ff_res_high and ss_res_low, which skew the transistors and the resistors apart. The
nominal value is tt at 27 °C and 1.8 V where the row has one.

| row | limit | least | nominal | greatest | margin | judged on |
|---|---|---|---|---|---|---|
| supply_current | at most 25 µA | 3.857 µA (ss, −40 °C) | 5.820 µA | 9.358 µA (ff, 125 °C) | 15.64 µA | extracted top cell `frontend`, bench `supply` |
| unit_current | 0.2 to 0.8 µA | 0.2861 µA (ss, 1.62 V, −40 °C) | 0.4283 µA | 0.6801 µA (ff, 1.62 V, 125 °C) | 0.086 µA | extracted top cell, bench `supply` |
| bias_ripple | at most 1 mV | 0.7 nV (ff, 125 °C) | 15 nV | 2.2 µV (ss_res_low, −40 °C) | 0.998 mV | extracted top cell, bench `supply` |
| startup_fast_ramp, startup_slow_ramp | at least 0.2 µA | 0.2861 µA (ss, −40 °C) | | 0.6792 µA (ff, 125 °C) | 0.086 µA | extracted top cell, bench `startup` |
| phase_margin | at least 60° | 77.8° (ff, 27 °C) | 82.9° | 87.5° (ss, −40 °C) | 17.8° | the bench's own copy of the top-level wiring around the extracted cells, bench `stb` |
| gain_margin | at least 10 dB | 19.0 dB (ff_res_high, 125 °C) | 27.9 dB | 36.5 dB (ss_res_low, −40 °C) | 9.0 dB | as phase_margin |
| phase_margin_top | at least 60° | 75.9° (ff, 27 °C) | 81.3° | 86.6° (ss, −40 °C) | 15.9° | extracted top cell, bench `stb_top` |
| gain_margin_top | at least 10 dB | 17.8 dB (ff_res_high, 125 °C) | 24.3 dB | 38.6 dB (ss_res_low, −40 °C) | 7.8 dB | extracted top cell, bench `stb_top` |
| dvbe_value | 41.69 to 42.53 mV | 42.101 mV (ff) | 42.113 mV | 42.129 mV (ss) | 0.40 mV | extracted top cell, bench `dem` |
| dvbe_spread | σ/mean at most 5e-4 | | 6.48e-5 (40 samples) | | 4.35e-4 | extracted top cell, bench `dem` with mismatch |
| dvbe_linearity | at most 0.3 % | 0.103 % (ss) | 0.127 % | 0.155 % (ff) | 0.145 points | extracted top cell, bench `sweep` |
| heater_resistance, −40 to 125 °C | 13.6 to 20.4 Ω | 11.551 Ω (ff, −40 °C) | 17.417 Ω | 26.227 Ω (ss, 125 °C) | misses by 5.827 Ω | extracted cell `heater`, bench `heater` |
| rb_value | 124.2 to 140.8 kΩ | | 132.479 kΩ | | 8.3 kΩ | extracted cell `rb_segments`, bench `rb`, tt only |
| area | at most 20 000 µm² | | 19 483.3 µm² | | 516.7 µm² | the top cell's layout, its bounding box |

Ten rows simulate the extracted top cell itself. Rows rb_value and heater_resistance
simulate their extracted cells alone, and the area row reads the top cell's layout. The
phase_margin and gain_margin rows are judged on a loop that the `stb` bench assembles from
the extracted cells with its own copy of the top-level wiring (`benches/stb.sp`), so a
change to the top cell's wiring is not seen by these two. The phase_margin_top and
gain_margin_top rows open the loop in the extracted top cell itself and hold the same
limits. The subsection "Loop margins on the whole top cell" compares the two.

All figures of the table come from `make signoff` at commit 3ac50a7 and were read from its
runs by `make figures`. The margins are worked out by hand from the limits. The front end's
verdict in that run is SIGNOFF OPEN. DRC, LVS, extraction and every row but
heater_resistance pass, and the faults check catches nine of its ten planted faults. Every
other row gives the same figures as at commit 4ed10a6, to the digits the table prints, and
the plots below were drawn from that earlier run. The fault that is missed is `rb_segment_shorted_supply`, a
shorted Rb segment that raises the supply current from 9.36 to 12.42 µA at ff, 125 °C,
1.8 V, still under the 25 µA row, as finding DR-4 of the design review record expects. It
stands in `signoff/pending`, and the unit-current row catches the same short at 0.913 µA
(fault `rb_segment_shorted`).

Note that ngspice drops the temperature coefficient of res_xhigh_po, so Rb is flat over
temperature in these runs (finding DR-3 of the design review record). At 125 °C the
simulated currents lie 20.2 to 22.2 % below those with the card's coefficient written in.
The section "Rb's temperature coefficient" gives the side run and each figure.

### Loop margins on the whole top cell

The `stb` bench opens the bias loop between the second stage's drain and the mirror's gate
line PG and measures the return ratio by double injection. It assembles the loop from the
extracted cells, so the wiring between the cells is left out. The `stb_top` bench runs the
same injection on the extracted top cell itself. It copies the top cell's netlist, moves
the second stage's two fingers from PG to a net of their own and injects between that net
and PG, so the gate line's wiring stays on the mirror's side. It checks the operating
point of every analysis it runs (the op-amp's inputs within 5 mV, Rb's top at least 0.3 V
below VDD) and fails otherwise.

| corner | PM on the top cell, −40 / 27 / 125 °C | PM from `stb` | GM on the top cell, −40 / 27 / 125 °C | GM from `stb` |
|---|---|---|---|---|
| tt | 82.8 / 81.3 / 80.8° | 84.1 / 82.9 / 82.6° | 38.3 / 24.3 / 20.8 dB | 35.9 / 27.9 / 22.4 dB |
| ss | 86.6 / 85.2 / 84.7° | 87.5 / 86.5 / 86.3° | 37.8 / 30.1 / 22.4 dB | 35.6 / 35.5 / 24.7 dB |
| ff | 76.8 / 75.9 / 76.0° | 78.5 / 77.8 / 78.0° | 24.3 / 21.9 / 19.7 dB | 27.6 / 24.0 / 21.2 dB |
| ff_res_high | 84.3 / 83.6 / 83.7° | 86.1 / 85.6 / 86.0° | 22.3 / 20.3 / 17.8 dB | 24.3 / 21.8 / 19.0 dB |
| ss_res_low | 82.2 / 79.4 / 77.8° | 83.1 / 80.6 / 79.4° | 38.6 / 29.2 / 23.4 dB | 36.5 / 36.1 / 26.0 dB |

The top cell's wiring takes 0.9 to 2.3° of phase margin at every point. The gain margin
moves by −6.8 to +2.5 dB, most where it is above 29 dB, and by −1.2 dB at its least point
(ff_res_high, 125 °C). The least margins on the top cell are 75.9° and 17.8 dB, so both rows
hold with 15.9° and 7.8 dB to spare. The bench also steps the injected current by 10 nA on
the whole top cell. The step overshoots by at most 0.001 %, and the overshoot that the
return ratio predicts is at most 0.011 %, so no point rings.

The planted fault `compensation_open_at_top_margin` leaves the compensation capacitor open
in the top cell, which the `stb` rows cannot see. On the top cell the phase margin then
falls to between −14.8° and +20.4°, and the phase_margin_top row fails.

The table and figures come from the rows phase_margin_top, gain_margin_top, phase_margin and
gain_margin of `make signoff` at commit 4ed10a6, and the fault from its faults check. `make
stb-top` runs the same bench on its own.

## Area

The area row judges the top cell's outline, which is the heater's. Each area below is the
figure CELL.area_um2 of `make signoff` at commit 4ed10a6.

| part | area | where it lies |
|---|---|---|
| heater (outline) | 19 483 µm², 136.725 x 142.50 µm | the whole cell |
| rb_segments, with pnp_array in its opening | 678 µm² (pnp_array 417 µm²) | zone |
| bias_pnp | 151 µm² | zone |
| bias_amp | 1195 µm² | under the band |
| pfet_mirror | 257 µm² | under the band |
| six dem_switch tiles | 103 µm² | under the band |
| mim_array | 3142 µm² | over the band |
| top cell | 19 483 µm² | |
| margin to the 20 000 µm² row | 517 µm² (2.6 %) | |

## Floorplan

The top cell places every block inside the heater's outline. The heated zone, the
45.965 x 40.64 µm box inside the heater's inner rows, holds the PNP array with the Rb
segments around it and the bias pair beside them. The circuits lie under the heater's south
and west band, where the heater owns metal 2, so they are wired in li1 and met1 only. The
switch row sits just below the zone with its controls rising into it, the mirror below the
switch row with its drains facing north, and the op-amp to the west, turned upside down so
that its loop ports face the mirror's copies. The capacitor array is stacked over the band
on metal 3 and 4. Every connection that needs metal 2 or above is made inside the zone's
south strip, between the Rb ring and the heater, where the emitters, E1, RT, E8, CC and the
controls change layer.

![Floorplan of the front end](floorplan.png)

The picture is drawn from the GDS by `make floorplan`.

| figure | value | run |
|---|---|---|
| DRC, LVS, extraction of the top cell | clean, 87 devices and 12 ports matched | `make signoff`, commit 4ed10a6 |
| wiring capacitance, all nets | 1338.6 fF, of which the heater's own is 335.9 fF | same run, figures frontend.wiring_fF and heater.wiring_fF |

## ΔVBE and VBE against temperature

![VBE and ΔVBE against temperature at tt, ss and ff](vbe_dvbe.png)
![Residual of the DEM-averaged ΔVBE from its least-squares line through the origin at each corner](dvbe_residual.png)

The second plot gives, at each corner, the residual of the DEM-averaged ΔVBE from its
least-squares line through the origin, whose largest value in per cent of full scale is
what the dvbe_linearity row judges.

| corner | VBE at −40 °C | VBE at 27 °C | VBE at 125 °C | ΔVBE at −40 °C | ΔVBE at 27 °C | ΔVBE at 125 °C |
|---|---|---|---|---|---|---|
| tt | 767.566 mV | 639.252 mV | 441.065 mV | 32.694 mV | 42.113 mV | 55.970 mV |
| ss | 767.950 mV | 639.639 mV | 441.334 mV | 32.719 mV | 42.129 mV | 55.972 mV |
| ff | 767.077 mV | 638.780 mV | 440.858 mV | 32.672 mV | 42.101 mV | 55.975 mV |

The plots and the table are DEM averages of the sweep bench on the extracted top cell in
`make signoff` at commit 4ed10a6, drawn and read by `make figures`. The 27 °C column is
interpolated between the sweep's 25 and 30 °C points, so VBE there differs from the dem
bench's own 27 °C run by a few µV.

## DEM states

You select state k, for k = 0 … 5, with the controls below. Unit k drives the single-unit
BJT and the other five units drive the other BJT. ΔVBE_k is the emitter voltage of the
five-unit BJT less that of the single-unit BJT, and VBE is the emitter voltage of the
single-unit BJT. The DEM average is the mean over the six states.

| state k | D[k] | D[j] for j ≠ k | single-unit BJT | ΔVBE_k | VBE |
|---|---|---|---|---|---|
| even | 1 | 0 | Q_A | V(EB) − V(EA) | V(EA) |
| odd | 0 | 1 | Q_B | V(EA) − V(EB) | V(EB) |

Without mismatch the six states give the same values in the dem bench of `make signoff` at
commit 4ed10a6.

| corner, 27 °C | ΔVBE in every state | VBE in every state |
|---|---|---|
| tt | 42.113 mV | 639.256 mV |
| ss | 42.129 mV | 639.643 mV |
| ff | 42.101 mV | 638.784 mV |

Under mismatch each state departs from the DEM average, and the average cancels the
departures. The figures below come from `make figures` on the run of `make signoff` at commit
4ed10a6, from the 40 mismatch samples of the dem bench at tt, 27 °C.

| figure | value |
|---|---|
| largest departure of a state from its sample's DEM average | 1.36 mV |
| median over the samples of each sample's largest departure | 0.71 mV |
| mean of the DEM average | 42.1161 mV |
| σ/mean of the DEM average | 6.48e-5, so 3σ is 0.019 % of the mean against the row's 0.15 % |

![Histogram of the DEM-averaged ΔVBE over 40 mismatch samples](dvbe_mc.png)

The histogram is drawn from the same run by `make figures`.

## Rb's temperature coefficient

The `rb_tc` bench replaces Rb with a plain resistor that carries the card's tc1, tc2 and
tnom of 25 °C (tc1 = −2.47e-3 /K at tt, −2.32e-3 /K at ff, tc2 = 2.7e-6 /K²), and runs the
supply bench's two settlings on the schematic (`make rb-tc`, commit 4ed10a6).

| corner, temperature | Rb, flat / with TC | unit current, flat / with TC | supply current, flat / with TC |
|---|---|---|---|
| tt, −40 °C | 132.48 / 155.26 kΩ | 0.3312 / 0.2826 µA | 4.464 / 3.838 µA |
| tt, 27 °C | 132.48 / 131.83 kΩ | 0.4289 / 0.4309 µA | 5.816 / 5.842 µA |
| tt, 125 °C | 132.48 / 103.33 kΩ | 0.5702 / 0.7325 µA | 7.772 / 9.900 µA |
| ff, 125 °C, 1.62 V | 112.63 (hand value) / 89.54 kΩ | 0.6738 / 0.8500 µA | 9.111 / 11.422 µA |

The resistances agree with the hand value R(25 °C) (1 + tc1 ΔT + tc2 ΔT²) to the last digit
shown, for example 132.479 kΩ x 0.7800 = 103.33 kΩ at 125 °C. Worked out from the table, the
simulator's flat Rb leaves the currents at 125 °C this far below those with the coefficient.

| 125 °C | unit current | supply current |
|---|---|---|
| tt, 1.8 V | 22.2 % | 21.5 % |
| ff, 1.62 V | 20.7 % | 20.2 % |

Put the other way, the currents with the coefficient at 125 °C are 25.4 to 28.5 % above
those with the flat Rb. The supply current keeps its margin (11.5 µA at ff, 1.8 V, 125 °C
against 25 µA), but the unit current at ff, 1.62 V, 125 °C reaches 0.850 µA, above the
operating-point row's 0.80 µA, which judges the simulator's flat Rb (finding LY-4 of the
design review record).

The same `make rb-tc` also runs the temperature sweep on the schematic twice, once with the
simulator's flat Rb and once with the coefficient written in (bench `sweep_rb_tc`). Each
corner takes its own Rb at 25 °C, 132.479 kΩ at tt and the hand values 152.336 kΩ at ss and
112.628 kΩ at ff. The coefficient bends ΔVBE's residual from its line through the origin,
so the nonlinearity rises at every corner, and it is worst at 125 °C in every run.

| corner | nonlinearity, flat Rb | nonlinearity, with TC | limit |
|---|---|---|---|
| tt | 0.129 % | 0.166 % | 0.3 % |
| ss | 0.105 % | 0.138 % | 0.3 % |
| ff | 0.155 % | 0.197 % | 0.3 % |

At tt the coefficient leaves ΔVBE at 42.113 mV at 27 °C and moves it by 4 µV at −40 °C and
31 µV at 125 °C, where VBE rises from 440.99 to 449.70 mV, because the unit current is
higher. Rb in the bench follows R(25 °C) (1 + tc1 ΔT + tc2 ΔT²) at all 34 temperatures.

## Heater

In normal operation you leave H1 and H2 open. For the second calibration point you heat the
core with pulses of 0.2 A for at most 0.5 s, as the paper does.

### Resistance at 27 °C, on silicon and as extracted

Magic extracts the strip's centre line as its length, so it counts each of the 15 bends as
one square and the U-turn as two. The metal carries current like 0.559 squares at a bend and
0.995 at the U-turn, so silicon reads lower than the extraction. The field solve of
`make heater-field` solves Laplace's equation on the drawn metal 2 between the marker's two
edges, where Magic places the device's terminals, and gives the silicon value. ngspice reads
no tref and gives the card's value at 27 °C. Read literally, the card's tref of 30 °C puts
silicon at 27 °C another 0.95 % lower, so both readings are given.

| corner | extracted | silicon, card value | silicon, tref read literally |
|---|---|---|---|
| tt | 17.417 Ω | 16.465 Ω | 16.309 Ω |
| ss | 20.132 Ω | 19.031 Ω | 18.851 Ω |
| ff | 14.715 Ω | 13.911 Ω | 13.779 Ω |
| least margin to 13.6 to 20.4 Ω | 0.268 Ω (1.32 %) at ss | 0.311 Ω (2.29 %) at ff | 0.179 Ω (1.32 %) at ff |

The extracted column is row `heater_resistance` at 27 °C of `make signoff` at commit
3ac50a7. The silicon columns are `make heater-field` at commit aa264fa, which builds the
same heater. The solve gives 132.318 squares from grids of 0.25, 0.125 and 0.0625 µm,
extrapolated at order 1.25.

### Resistance over temperature

The row holds the extracted heater at −40, 27 and 125 °C. It misses at three of the nine
points, over the upper limit at tt and ss at 125 °C and under the lower limit at ff at
−40 °C.

| corner | −40 °C | 27 °C | 125 °C |
|---|---|---|---|
| tt | 13.672 Ω | 17.417 Ω | 22.691 Ω, misses |
| ss | 15.802 Ω | 20.132 Ω | 26.227 Ω, misses |
| ff | 11.551 Ω, misses | 14.715 Ω | 19.171 Ω |

The values are row `heater_resistance` of `make signoff` at commit 3ac50a7. The crossing
corners ff_res_high and ss_res_low read as ss and ff, because they take the same resistor
corner. Each value is the card's value at 27 °C times 1 + tc1 ΔT + tc2 ΔT², which is 0.785
at −40 °C and 1.303 at 125 °C, so the heater's R(125 °C)/R(−40 °C) is 1.66 at every
corner. The row allows 20.4/13.6 = 1.5 at one corner, so no length of metal-2 strip holds
it at both temperatures, even at tt (*Sizing study of the front end*, Heater).

On silicon the heater reads 5.47 % under its extraction at every temperature, the field
solve's 132.318 squares against Magic's 139.968. Worked out by hand from those squares and
the card, silicon reads 12.92 Ω at tt, −40 °C (12.76 Ω with the card's tref read
literally), so on silicon the row misses at tt, −40 °C as well. The lowest silicon value is
10.78 Ω at ff, −40 °C with tref read literally, and the highest 24.79 Ω at ss, 125 °C.

### Pulse rating

The figures below are hand estimates from the drawn metal and the card, with the silicon
resistance at the card's value.

| figure | tt | ss | ff |
|---|---|---|---|
| pulse power at 0.2 A | 0.659 W | 0.761 W | 0.556 W |
| power density over the metal | 38.1 W/mm² | 44.1 W/mm² | 32.2 W/mm² |

The power density at tt stays under the paper's 41 W/mm² and under the 40.3 W/mm² that
the release-1 heater was rated at. Metal 2 sits about 2 µm of oxide above the substrate,
so with k ≈ 1.4 W/(m K) the wire runs about 55 K above the silicon under it at tt (63 K at
ss). The oxide settles in about 5 µs. Spreading into the silicon adds about 18 K at the
centre of a disc of the heater's area, and the package sets the rest. The straight runs
carry 18 mA/µm, against the kit's metal-2 ratings of 2.8 mA/µm average and 6.1 mA/µm RMS
at 90 °C, so the duty cycle of the pulses must stay under about 11 %.

The current crowds at the inner corner of every bend. There the local power density at tt
exceeds 41 W/mm² over 12.3 % of the metal, and the current density reaches 191 mA/µm on
the solve's finest grid of 0.0625 µm (`make heater-field`, commit aa264fa). The peak is a
corner singularity and grows as the grid is refined, so it describes the crowding, not a
rating. The release-1 heater had 15.9 % of its metal over 41 W/mm², as the review of release
1 measured.

## Leaf cells

The sign-off runs DRC, LVS and extraction on each leaf cell as well as on the top cell.

### pnp_array

The array holds the sensing pair of the bipolar core in 3 x 3 substrate PNPs. Q_A is the
west and east units and Q_B the north and south units, so both centroids lie at the centre
at equal radius. The centre and the four corners are dummies with emitter and base tied
to the substrate. Neighbouring units share one p+ collector strip, and a closed p+ ring
of the same width encloses the array.

| port | layer | net |
|---|---|---|
| EA | met2, strap west–east through the centre | emitters of Q_A |
| EB | met3, strap north–south through the centre | emitters of Q_B |
| B | met1, a loop of links between the base rings | bases of Q_A and Q_B |
| VSS | met1 on the guard ring | collectors, dummies, substrate |

| figure | value | run |
|---|---|---|
| unit device | sky130_fd_pr__pnp_05v5_W3p40L3p40, emitter 3.40 x 3.40 µm | `make test` (`test_emitters_are_exactly_3p40_square`), commit 0c4f3dd |
| devices extracted | 9 (4 active, 5 dummies), matching the schematic | `make signoff`, lvs item pnp_array, commit 4ed10a6 |
| pitch | 6.39 µm: n-well 5.12 µm (emitter 3.40 + 2 x (0.27 difftap.3 + 0.41 base tap + 0.18 difftap.10)) + 1.27 µm nwell.2a | generator's minimum pitch, `test_minimum_pitch_is_set_by_nwell_spacing`, commit 0c4f3dd |
| collector strip and guard-ring width | 1.01 µm (1.27 − 2 x 0.13 difftap.11) | generator, commit 0c4f3dd |
| area | 417.38 µm² (20.43 µm square) | `make signoff`, figure pnp_array.area_um2, commit 4ed10a6 |
| wiring capacitance, all nets | 23.2 fF | same run, figure pnp_array.wiring_fF |
| C(B, EA), C(B, EB) | 4.55 fF, 4.43 fF | same run, extracted netlist |
| C(EA, VSS), C(EB, VSS) | 0.79 fF, 1.02 fF | same run, extracted netlist |
| C(EA, EB) | 0.40 fF | same run, extracted netlist |
| DRC, LVS, extraction | clean | same run |
| guard ring and collector strips | closed around 9 of 9 units | `make check-ring`, commit ac107cb (the check covers the inner strips since that commit) |

The emitter metal is 3.0 µm square, not the emitter's 3.40 µm, so that it stays below
the wide-metal width of m1.3ab and keeps the ordinary spacing to the base ring.

### bias_pnp

The bias core's PNP pair is nine W0p68L0p68 units in a 3 x 3 on the least pitch the
n-wells allow. The centre unit is Q1 on E1, and the eight around it are in parallel on
E8, so the pair runs at 1 : 8 current density. Bases and collectors are tied to the
substrate, and the array has the shared collector strips and closed guard ring of
`pnp_array`.

| port | layer | net |
|---|---|---|
| E1 | met2, strap through the centre | emitter of Q1 |
| E8 | met1, a loop through the eight outer emitters | emitters of the eight units |
| VSS | met1 on the guard ring | bases, collectors, substrate |

| figure | value | run |
|---|---|---|
| unit device | sky130_fd_pr__pnp_05v5_W0p68L0p68, emitter 0.68 x 0.68 µm | `make test` (`tests/test_bias_pnp.py`), commit fe2c6d3 |
| devices extracted | 9, matching the schematic | `make signoff`, lvs item bias_pnp, commit 4ed10a6 |
| pitch | 3.67 µm | generator's least pitch, `tests/test_bias_pnp.py`, commit fe2c6d3 |
| area | 150.55 µm² (12.27 µm square) | `make signoff`, figure bias_pnp.area_um2, commit 4ed10a6 |
| wiring capacitance, all nets | 10.48 fF | same run, figure bias_pnp.wiring_fF |
| DRC, LVS, extraction | clean | same run |
| guard ring and collector strips | closed around 9 of 9 units | `make check-ring`, commit fe2c6d3 |

Note that LVS cannot see where E1 sits, because the nine units are alike. The test
`test_centre_unit_is_on_e1_and_the_eight_around_it_on_e8` holds it at the centre.

### rb_segments

Rb is four res_xhigh_po_0p69 segments of l = 10.5 µm in series from RT to RB, drawn by
Magic's own device generator in batch and placed by the Python generator. Each segment
takes one side of a square opening, in series west, north, east and south, so the four
share the opening's centre, where the PNP array's centre is placed. The substrate is the
body terminal, tied by a closed p+ tap ring outside the segments that carries VSS on met1.

| port | net |
|---|---|
| RT | the op-amp's Rb input, top of the first segment |
| RB | the emitter of the eight-unit bias PNP |
| VSS | body of every segment, on the tap ring |

| figure | value | run |
|---|---|---|
| devices extracted | 4 x sky130_fd_pr__res_xhigh_po_0p69, l = 10.5 µm, matching the schematic | `make signoff`, lvs item rb_segments, commit 4ed10a6 |
| Rb at 27 °C, tt | 132.48 kΩ | row `rb_value` (124.2 to 140.8 kΩ), same run |
| area | 678.08 µm² | same run, figure rb_segments.area_um2 |
| wiring capacitance | 7.72 fF | same run, figure rb_segments.wiring_fF |
| DRC, LVS, extraction | clean | same run |

LVS does not compare resistor bodies, so the `rb_value` row holds Rb's value. It is held at
tt only, because the sheet resistance alone moves Rb by −15 % at ff and +15 % at ss, and a
segment at half length at ss lies inside that spread. The planted fault
`rb_segment_half_length` fails the row.

### pfet_mirror

The mirror is one row of pfet_01v8_lvt sources, W = 1 µm and L = 8 µm each, drawn by
Magic's own generator and turned so that each channel runs north to south. Every gate lies
on one poly strip, the gate line PG. Sources run south to a VDD rail over the n-well's tap,
and drains run north to the cell's upper edge, where each is labelled. A dummy with every
terminal on VDD ends the row at each side, on its own piece of poly.

The row reads SENSE, BIAS, LA, R1, U0, U2, U4, U5, U3, U1, R2, LB from west to east. Each
pair (U0 and U1, U2 and U3, U4 and U5, the reference R1 and R2, and the legs LA and LB)
lies mirror-symmetric about one centre, so a linear gradient moves every pair's mean
alike. The six units sit together so that their drains reach the switch row without
crossing another line, and the two copies sit at the west end, nearest the op-amp. The
reference pair is diode-connected through its own gate contacts, and only R1's drain is
brought out as PG.

| port | layer | net |
|---|---|---|
| PG | met1, upper edge | gate line and reference drains |
| U0 … U5 | met1, upper edge | DEM unit currents |
| LA, LB | met1, upper edge | bias legs to E1 and RT |
| BIAS, SENSE | met1, upper edge | op-amp tail bias and start-up sense copies |
| VDD | met1 rail, lower edge | sources, n-well, dummies |

| figure | value | run |
|---|---|---|
| devices extracted | 14 pfet_01v8_lvt, W = 1 µm, L = 8 µm, matching the schematic | `make signoff`, lvs item pfet_mirror, commit 4ed10a6 |
| pitch | 1.64 µm, set by licon.9 + psdm.5a (0.235 µm) from a gate contact to the next diffusion, and 1.825 µm to each dummy | `tests/test_pfet_mirror.py`, commit e91b0e0 |
| area | 256.67 µm² (23.5 x 10.9 µm) | `make signoff`, figure pfet_mirror.area_um2, commit 4ed10a6 |
| wiring capacitance, all nets | 48.4 fF, of which 14.5 fF is PG to VDD | same run, figure pfet_mirror.wiring_fF and extracted netlist |
| DRC, LVS, extraction | clean | same run |

### dem_switch

One tile steers one mirror unit. A pfet_01v8_lvt pair, W = 2 µm and L = 0.35 µm, sends
U to EA when D is high and to EB when D is low, and a local inverter of pfet_01v8 and
nfet_01v8, 0.42/0.15 µm, makes the pair's second gate from D. All four devices come from
Magic's generator. The front end places six tiles side by side at the tile's width, so
that their rails and buses join.

From north to south the tile holds the U pin, the EA and EB buses, the steering pair, the
inverter's pfet, the VDD rail over the n-well's tap, the VSS rail over a substrate tap, the
inverter's nfet and the D pin. Every vertical link that passes a rail or bus goes under it
in li1, so the tile uses no metal above met1.

| port | layer | net |
|---|---|---|
| U | met1, north edge | unit current from the mirror |
| EA, EB | met1 buses, west to east edge | emitters of Q_A and Q_B |
| VDD, VSS | met1 rails, west to east edge | supplies, n-well and substrate |
| D | met1, south edge | DEM control, high steers U to EA |

| figure | value | run |
|---|---|---|
| devices extracted | 4, matching the schematic | `make signoff`, lvs item dem_switch, commit 4ed10a6 |
| tile | 2.49 x 6.90 µm, so six tiles take 14.94 µm | `tests/test_dem_switch.py`, commit e91b0e0 |
| area | 17.18 µm² | `make signoff`, figure dem_switch.area_um2, commit 4ed10a6 |
| wiring capacitance, all nets | 5.56 fF | same run, figure dem_switch.wiring_fF |
| DRC, LVS, extraction | clean, and clean as the row of six inside the front end's top cell | same run, items dem_switch and frontend |

### bias_amp

The op-amp and its start-up occupy two columns. The west column is one n-well with every
pfet. The tail source XPB and XMT is one eight-finger device with both halves on a common
centroid. Below it the input pair XM1 and XM2 is a cross-coupled quad, four fingers of
4/2 µm a side in two rows that read A A B B and B B A A, with a dummy on TAIL at each row
end. The tail floor's five 1/20 µm pfets lie in series at the bottom. The east column holds
the nfets on the substrate (the start-up pull-down and hold capacitor, the tail mirror,
the loads side by side, the second stage) and the lead-zero resistor XRZ as six
res_high_po_0p35 segments of 12 µm in series. Every device comes from Magic's generator,
and the wiring uses li1 and met1 only.

| port | layer | net |
|---|---|---|
| INA, INB | met1, west edge | inputs, E1 and RT in the front end |
| PG, CC, BIAS, SENSE | met1, east edge | gate line, compensation capacitor, tail bias, start-up sense |
| VDD | met1 rail, upper edge | n-well and pfet sources |
| VSS | met1 rail, lower edge, and a line down the east side | substrate and nfet sources |

| figure | value | run |
|---|---|---|
| devices extracted | 18 after the four shorted dummies are dropped, matching the schematic | `make signoff`, lvs item bias_amp, commit 4ed10a6 |
| XRZ | six segments of l = 12 µm, 72.0 µm in all | same run, extracted netlist |
| input pair centroids | both on the quad's centre, and each 2.29 µm off it when drawn with the rows swapped | `tests/test_bias_amp.py`, commit e91b0e0 |
| area | 1195.4 µm² (40.35 x 29.625 µm) | `make signoff`, figure bias_amp.area_um2, commit 4ed10a6 |
| wiring capacitance, all nets | 174.7 fF | same run, figure bias_amp.wiring_fF |
| DRC, LVS, extraction | clean | same run |

#### Op-amp at its inputs' extremes

The op-amp's input stage was swept over an input common mode of 0.45 to 0.86 V at the two
ends of its range, with the mirror held at the front end's operating current
(`make opamp-dc`, on the schematic, commit 4ed10a6). The offset is the differential input at
which the second stage sinks exactly the mirror's reference, signed E1 − RT. The gain runs
from INA − INB to PG with the tail bias held at its operating value.

| corner, supply, temperature | offset | DC gain | least tail vds − vdsat | least pair vds − vdsat |
|---|---|---|---|---|
| ss, 1.62 V, −40 °C | −0.19 to −0.48 mV | 45.3 to 45.6 dB | 83.7 mV at 0.86 V | 428.6 mV at 0.45 V |
| tt, 1.62 V, −40 °C | −0.23 to −0.45 mV | 45.8 to 46.2 dB | 138.2 mV at 0.86 V | 373.6 mV at 0.45 V |
| ff, 1.98 V, 125 °C | −0.79 to −2.21 mV | 44.0 to 48.7 dB | 670.8 mV at 0.86 V | 87.8 mV at 0.45 V |
| tt, 1.98 V, 125 °C | −0.81 to −1.43 mV | 46.1 to 48.5 dB | 617.2 mV at 0.86 V | 152.8 mV at 0.45 V |

At the front end's own common mode (0.83 V cold, 0.55 V hot) the bench's offset agrees with
E1 − RT of the running front end within 1 µV, and the gain agrees with gm and gds read from
ngspice within 0.1 dB at all twenty points. The bench also prints the gain of the op-amp's
local loop through its tail bias (finding LY-1 of the design review record).

Note that the pair's wiring is not symmetric. INA runs on met1 and INB on li1 across the
channel between the rows, and GO and N1 take different routes to the loads. The
capacitance of each net has not been compared.

### mim_array

The loop's compensation capacitor is eight cap_mim_m3_1 units of 10 x 10 µm in a 2 x 4
block, inside a ring of sixteen dummies, all drawn by Magic's generator. The 24 bottom
plates share one metal-3 plate, which is BOT. A metal-4 bus between the two active rows
joins their top plates and leaves at the west edge as TOP. Each dummy's top plate is
strapped to its own bottom-plate contact, so LVS drops it. The cell uses metal 3, via 3,
capm and metal 4 only, because in the front end it lies over the heater's metal 2.

| port | layer | net |
|---|---|---|
| TOP | met4, west edge | CC, the compensation node |
| BOT | met3, west edge | VSS |

| figure | value | run |
|---|---|---|
| devices extracted | 8, compared by LVS as one capacitor of 800 µm², matching the schematic | `make signoff`, lvs item mim_array, commit 4ed10a6 |
| capacitance at tt, hand value | 1660.8 fF, from 8 x (2.00 fF/µm² x 100 µm² + 0.19 fF/µm x 40 µm) | `tests/test_mim_array.py`, commit e91b0e0 |
| wiring capacitance, all nets | 158.3 fF, of which 101.5 fF is wiring and plate-edge capacitance between TOP and BOT | `make signoff`, figure mim_array.wiring_fF and extracted netlist, commit 4ed10a6 |
| area | 3142.4 µm² (71.16 x 44.16 µm) | same run, figure mim_array.area_um2 |
| DRC, LVS, extraction | clean | same run |

### heater

The heater is one metal-2 strip, 11.1 µm wide, drawn as sky130_fd_pr__res_generic_m2 with
the kit's metal-2 resistor marker over its body. It is a double spiral around the heated
zone, which holds the PNP array, the bias pair and Rb. From H1 at the foot of the outer
west row the strip winds inwards twice, clockwise, turns back on itself through one U-turn
on the south side and winds out beside itself. It then leaves along a fifth row under the
south side to H2 at the east edge. Every straight way out of the zone crosses at least four
runs.

| port | layer | net |
|---|---|---|
| H1, H2 | met2 pads outside the marker | the two ends of the strip |

| figure | value | run |
|---|---|---|
| extracted device | sky130_fd_pr__res_generic_m2, w = 11.1 µm, l = 1553.65 µm (139.968 squares) | `make signoff`, commit 4ed10a6, lvs item heater |
| silicon squares | 132.318 | `make heater-field`, commit aa264fa |
| bends, U-turns | 15, 1 | `pytest -s tests/test_heater.py -k fifteen_bends`, commit 9e93650 |
| heated zone | 45.965 x 40.64 µm (west −20.32, south −20.32, east 25.645, north 20.32) | generator |
| outer area | 19 483 µm² (136.725 x 142.50 µm) | `make signoff`, commit 4ed10a6, figure heater.area_um2 |
| metal-2 area | 17 267.7 µm², of which 17 245.5 µm² under the marker | `pytest -s tests/test_heater.py -k metal_area_meets`, commit 9e93650, and `make heater-field`, commit aa264fa |
| wiring capacitance | 335.9 fF | `make signoff`, commit 4ed10a6, figure heater.wiring_fF |
