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
