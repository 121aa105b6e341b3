# intra-therm front end: datasheet

This datasheet covers the blocks that are laid out. Each figure names the run that made
it.

## pnp_array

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

| figure | value | how it was made |
|---|---|---|
| unit device | sky130_fd_pr__pnp_05v5_W3p40L3p40, emitter 3.40 x 3.40 µm | `make test` (`test_emitters_are_exactly_3p40_square`), commit 0c4f3dd |
| devices extracted | 9 (4 active, 5 dummies), matching the schematic | `signoff run signoff/frontend.toml`, lvs item pnp_array, commit 0c4f3dd |
| pitch | 6.39 µm: n-well 5.12 µm (emitter 3.40 + 2 x (0.27 difftap.3 + 0.41 base tap + 0.18 difftap.10)) + 1.27 µm nwell.2a | generator's minimum pitch, `test_minimum_pitch_is_set_by_nwell_spacing`, commit 0c4f3dd |
| collector strip and guard-ring width | 1.01 µm (1.27 − 2 x 0.13 difftap.11) | generator, commit 0c4f3dd |
| area | 417.38 µm² (20.43 µm square) | `signoff run signoff/frontend.toml`, figure pnp_array.area_um2, commit 0c4f3dd |
| wiring capacitance, all nets | 23.2 fF | same run, figure pnp_array.wiring_fF |
| C(B, EA), C(B, EB) | 4.55 fF, 4.43 fF | same run, extracted netlist |
| C(EA, VSS), C(EB, VSS) | 0.79 fF, 1.02 fF | same run, extracted netlist |
| C(EA, EB) | 0.40 fF | same run, extracted netlist |
| DRC, LVS, extraction | clean | same run |
| guard ring and collector strips | closed around 9 of 9 units | `make check-ring`, commit ac107cb (the check covers the inner strips since that commit) |

The emitter metal is 3.0 µm square, not the emitter's 3.40 µm, so that it stays below
the wide-metal width of m1.3ab and keeps the ordinary spacing to the base ring.

## bias_pnp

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
| devices extracted | 9, matching the schematic | `signoff run signoff/frontend.toml`, lvs item bias_pnp, commit fe2c6d3 |
| pitch | 3.67 µm | generator's least pitch, same test run |
| area | 150.55 µm² (12.27 µm square) | same sign-off run, figure bias_pnp.area_um2 |
| wiring capacitance, all nets | 10.48 fF | same run, figure bias_pnp.wiring_fF |
| DRC, LVS, extraction | clean | same run |
| guard ring and collector strips | closed around 9 of 9 units | `make check-ring`, commit fe2c6d3 |

Note that LVS cannot see where E1 sits, because the nine units are alike. The test
`test_centre_unit_is_on_e1_and_the_eight_around_it_on_e8` holds it at the centre.

## rb_segments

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
| devices extracted | 4 x sky130_fd_pr__res_xhigh_po_0p69, l = 10.5 µm, matching the schematic | `signoff run signoff/frontend.toml`, lvs item rb_segments, commit fe2c6d3 |
| Rb at 27 °C, tt | 132.48 kΩ | row `rb_value` (124.2 to 140.8 kΩ), same run |
| area | 678.08 µm² | same run, figure rb_segments.area_um2 |
| wiring capacitance | 7.72 fF | same run, figure rb_segments.wiring_fF |
| DRC, LVS, extraction | clean | same run |

LVS does not compare resistor bodies, so the `rb_value` row holds Rb's value. It is held at
tt only, because the sheet resistance alone moves Rb by −15 % at ff and +15 % at ss, and a
segment at half length at ss lies inside that spread. The planted fault
`rb_segment_half_length` fails the row.

## heater

The heater is one metal-2 strip, 11.1 µm wide, drawn as sky130_fd_pr__res_generic_m2 with
the kit's metal-2 resistor marker over its body. It makes four loops around a square
heated zone of 40.64 µm, which holds the PNP array, the bias pair and Rb, and turns back
at jogs in the middle of the south side. Both leads leave along a fifth row under the south
side to the pads H1 and H2. In normal operation both ports are open.

| port | layer | net |
|---|---|---|
| H1, H2 | met2 pads outside the marker | the two ends of the strip |

| figure | value | run |
|---|---|---|
| extracted device | sky130_fd_pr__res_generic_m2, w = 11.1 µm, l = 1503.05 µm (135.41 squares, each bend one square) | `signoff run signoff/frontend.toml`, lvs item heater, commit fe2c6d3 |
| resistance at 27 °C, tt / ss / ff | 16.850 / 19.476 / 14.236 Ω | row `heater_resistance`, same run |
| margin to the row (13.6 to 20.4 Ω) | 0.924 Ω (4.5 %) at ss, 0.636 Ω (4.7 %) at ff | same run |
| hand value, rsh x squares x w / (w − 2 dw) | 16.850 / 19.476 / 14.236 Ω | `tests/test_heater.py`, commit fe2c6d3 |
| outer area | 18 685 µm² (131.12 x 142.50 µm) | same sign-off run, figure heater.area_um2 |
| metal-2 area | 16 706 µm² | `tests/test_heater.py` |
| wiring capacitance | 325.1 fF | same sign-off run, figure heater.wiring_fF |

### Pulse rating

You heat the core with pulses of 0.2 A for at most 0.5 s, as the paper does. The figures
below are hand estimates from the drawn metal and the card.

| figure | tt | ss | ff |
|---|---|---|---|
| pulse power at 0.2 A | 0.674 W | 0.779 W | 0.569 W |
| power density over the metal | 40.3 W/mm² | 46.6 W/mm² | 34.1 W/mm² |

The power density at tt stays under the paper's 41 W/mm². Metal 2 sits about 2 µm of
oxide above the substrate, so with k ≈ 1.4 W/(m K) the wire runs about 58 K above the
silicon under it at tt (67 K at ss), the same as the paper's heater. The oxide settles in
about 5 µs. Spreading into the silicon adds about 19 K at the centre of a disc of the
heater's area, and the package sets the rest. The pulse carries 18 mA/µm, against the
kit's metal-2 ratings of 2.8 mA/µm average and 6.1 mA/µm RMS at 90 °C, so the duty cycle
of the pulses must stay under about 11 %.

Note that Magic counts each of the 26 bends as one square, while a right-angle bend
carries current like about 0.56 squares. The silicon strip may therefore read about 8 %
under its extracted value, about 13.0 Ω at ff, under the row's 13.6 Ω. The row judges the
extraction and cannot see this.
