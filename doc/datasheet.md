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

## pfet_mirror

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
| devices extracted | 14 pfet_01v8_lvt, W = 1 µm, L = 8 µm, matching the schematic | `make signoff`, lvs item pfet_mirror, commit e91b0e0 |
| pitch | 1.64 µm, set by licon.9 + psdm.5a (0.235 µm) from a gate contact to the next diffusion; 1.825 µm to each dummy | `tests/test_pfet_mirror.py`, commit e91b0e0 |
| area | 256.67 µm² (23.5 x 10.9 µm) | same sign-off run, figure pfet_mirror.area_um2 |
| wiring capacitance, all nets | 48.4 fF, of which 14.5 fF is PG to VDD | same run, figure pfet_mirror.wiring_fF, and `signoff extract` of the cell |
| DRC, LVS, extraction | clean | same sign-off run |

## dem_switch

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
| devices extracted | 4, matching the schematic | `make signoff`, lvs item dem_switch, commit e91b0e0 |
| tile | 2.49 x 6.90 µm, so six tiles take 14.94 µm | `tests/test_dem_switch.py`, commit e91b0e0 |
| area | 17.18 µm² | same sign-off run, figure dem_switch.area_um2 |
| wiring capacitance, all nets | 5.56 fF | same run, figure dem_switch.wiring_fF |
| DRC, LVS, extraction | clean, and clean as the row of six inside the front end's top cell | same sign-off run, items dem_switch and frontend |

## bias_amp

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
| devices extracted | 18 after the four shorted dummies are dropped, matching the schematic | `make signoff`, lvs item bias_amp, commit e91b0e0 |
| XRZ | six segments of l = 12 µm, 72.0 µm in all | `signoff extract signoff/frontend.toml bias_amp`, commit 25d2006 |
| input pair centroids | both on the quad's centre; drawn with the rows swapped, each 2.29 µm off it | `tests/test_bias_amp.py`, commit e91b0e0 |
| area | 1195.4 µm² (40.35 x 29.63 µm) | same sign-off run, figure bias_amp.area_um2 |
| wiring capacitance, all nets | 174.7 fF | same run, figure bias_amp.wiring_fF |
| DRC, LVS, extraction | clean | same sign-off run |

### Op-amp at its inputs' extremes

The op-amp's input stage was swept over an input common mode of 0.45 to 0.86 V at the two
ends of its range, with the mirror held at the front end's operating current
(`make opamp-dc`, on the schematic, commit e91b0e0). The offset is the differential input at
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
local loop through its tail bias (design review, LY-1).

Note that the pair's wiring is not symmetric. INA runs on met1 and INB on li1 across the
channel between the rows, and GO and N1 take different routes to the loads. The
capacitance of each net has not been compared.

## mim_array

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
| devices extracted | one capacitor of 800 µm² (eight units merged), matching the schematic | `make signoff`, lvs item mim_array, commit e91b0e0 |
| capacitance at tt, hand value | 1660.8 fF, from 8 x (2.00 fF/µm² x 100 µm² + 0.19 fF/µm x 40 µm) | `tests/test_mim_array.py`, commit e91b0e0 |
| capacitance at tt, extracted | 1750.1 fF, of which 101.5 fF is wiring and plate-edge capacitance between TOP and BOT | ngspice AC run at 1 MHz on the extracted cell, scratch deck not kept |
| area | 3142.4 µm² (71.16 x 44.16 µm) | same sign-off run, figure mim_array.area_um2 |
| DRC, LVS, extraction | clean | same sign-off run |

## frontend

The top cell places every block inside the heater's outline. The heated zone, the
45.965 x 40.64 µm box inside the heater's inner rows, holds the PNP array with the Rb
segments around it and the bias pair beside them. The circuits lie under the heater's south and west band,
where the heater owns metal 2, so they are wired in li1 and met1 only. The switch row sits
just below the zone with its controls rising into it, the mirror below the switch row with
its drains facing north, and the op-amp to the west, turned upside down so that its loop
ports face the mirror's copies. The capacitor array is stacked over the band on metal 3
and 4. Every connection that needs metal 2 or above is made inside the zone's south strip,
between the Rb ring and the heater, where the emitters, E1, RT, E8, CC and the controls
change layer.

![Floorplan of the front end](floorplan.png)

The picture is drawn from the GDS by `make floorplan`.

| port | layer | where |
|---|---|---|
| VDD, VSS | met1 | lower edge |
| D0 … D5 | met1 | lower edge, east of the supplies |
| EA | met2 | on the array's EA strap, inside the zone |
| EB | met3 | on the array's EB strap, inside the zone |
| H1, H2 | met2 | the heater's pads, H1 on the lower edge at the west corner and H2 on the east edge at the south corner |

Note that the emitter ports sit on the array's straps, so the switch row's current does
not flow between a port and its emitter.

### Area

The area row judges the top cell's outline, which is the heater's. Each area below is the
figure CELL.area_um2 of `make signoff` at commit 7c83dd6.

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

### Specification after extraction

Every binding row of the specification is judged on the extracted top cell, over the
corners, supplies and temperatures that the row names. The nominal value is tt at 27 °C
and 1.8 V where the row has one.

| row | limit | least | nominal | greatest | margin |
|---|---|---|---|---|---|
| supply_current | at most 25 µA | 3.857 µA (ss, −40 °C) | 5.820 µA | 9.358 µA (ff, 125 °C) | 15.64 µA |
| unit_current | 0.2 to 0.8 µA | 0.2861 µA (ss, 1.62 V, −40 °C) | 0.4283 µA | 0.6801 µA (ff, 1.62 V, 125 °C) | 0.086 µA |
| startup_fast_ramp, startup_slow_ramp | at least 0.2 µA | 0.2861 µA (ss, −40 °C) | | 0.6792 µA (ff, 125 °C) | 0.086 µA |
| phase_margin | at least 60° | 77.8° (ff, 27 °C) | 82.9° | 87.5° (ss, −40 °C) | 17.8° |
| gain_margin | at least 10 dB | 19.0 dB (ff_res_high, 125 °C) | 27.9 dB | 36.5 dB (ss_res_low, −40 °C) | 9.0 dB |
| bias_ripple | at most 1 mV | 0.6 nV (ff, 125 °C) | 15 nV | 2.2 µV (ss_res_low, −40 °C) | 0.998 mV |
| dvbe_value | 41.69 to 42.53 mV | 42.101 mV (ff) | 42.113 mV | 42.129 mV (ss) | 0.40 mV |
| dvbe_spread | σ/mean at most 5e-4 | | 6.48e-5 (40 samples) | | 4.35e-4 |
| dvbe_linearity | at most 0.3 % | 0.103 % (ss) | 0.127 % | 0.155 % (ff) | 0.145 points |
| heater_resistance | 13.6 to 20.4 Ω | 14.715 Ω (ff) | 17.417 Ω | 20.132 Ω (ss) | 0.268 Ω |
| rb_value | 124.2 to 140.8 kΩ | | 132.479 kΩ | | 8.3 kΩ |
| area | at most 20 000 µm² | | 19 483.3 µm² | | 516.7 µm² |

All figures come from `make signoff` at commit 582aa53 and were read from its runs by
`make figures`, but for the heater_resistance and area rows. Those come from `make signoff`
at commit 7c83dd6, after the heater was redrawn, where every other row gave the same
figures to the digits shown. The front end's verdict in both runs is SIGNOFF OPEN, because
one of its eight planted faults, `rb_segment_shorted_supply`, is not caught by the supply row, as the
design review's DR-4 expects. The same figures came out of the run at commit e91b0e0,
which had six faults and signed off with SIGNOFF PASS. Note that ngspice drops the temperature coefficient of
res_xhigh_po, so Rb is flat over temperature in these runs and the simulated currents at
125 °C are about 25 % low against silicon (design review, DR-3). The side run under
"Rb's temperature coefficient" gives the figures with the coefficient written in.

### ΔVBE and VBE against temperature

![VBE and ΔVBE against temperature at tt, ss and ff](vbe_dvbe.png)

| corner | VBE at −40 °C | VBE at 27 °C | VBE at 125 °C | ΔVBE at −40 °C | ΔVBE at 27 °C | ΔVBE at 125 °C |
|---|---|---|---|---|---|---|
| tt | 767.566 mV | 639.252 mV | 441.065 mV | 32.694 mV | 42.113 mV | 55.970 mV |
| ss | 767.950 mV | 639.639 mV | 441.334 mV | 32.719 mV | 42.129 mV | 55.972 mV |
| ff | 767.077 mV | 638.780 mV | 440.858 mV | 32.672 mV | 42.101 mV | 55.975 mV |

Both are the DEM averages of the sweep bench on the extracted front end (`make signoff`
at commit 582aa53, read by `make figures`). The 27 °C column
is interpolated between the sweep's 25 and 30 °C points, so VBE there differs from the dem
bench's own 27 °C run by a few µV.

### DEM states

In the dem bench of the same run, without mismatch the six DEM states give the same ΔVBE, 42.113 mV at tt, 42.129 mV at ss
and 42.101 mV at ff, with VBE of 639.256, 639.643 and 638.784 mV. Under mismatch each
state departs by up to several hundred µV and the DEM average cancels it. Over the 40
mismatch samples at tt, 27 °C the average is 42.1161 mV with σ/mean 6.48e-5, so 3σ is
0.019 % of the mean against the row's 0.15 %.

![Histogram of the DEM-averaged ΔVBE over 40 mismatch samples](dvbe_mc.png)

The plots are drawn from the same run by `make figures`.

### Rb's temperature coefficient

The `rb_tc` bench replaces Rb with a plain resistor that carries the card's tc1, tc2 and
tnom of 25 °C (tc1 = −2.47e-3 /K at tt, −2.32e-3 /K at ff, tc2 = 2.7e-6 /K²), and runs the
supply bench's two settlings on the schematic (`make rb-tc`, commit 582aa53).

| corner, temperature | Rb, flat / with TC | unit current, flat / with TC | supply current, flat / with TC |
|---|---|---|---|
| tt, −40 °C | 132.48 / 155.26 kΩ | 0.3312 / 0.2826 µA | 4.464 / 3.838 µA |
| tt, 27 °C | 132.48 / 131.83 kΩ | 0.4289 / 0.4309 µA | 5.816 / 5.842 µA |
| tt, 125 °C | 132.48 / 103.33 kΩ | 0.5702 / 0.7325 µA | 7.772 / 9.900 µA |
| ff, 125 °C, 1.62 V | 112.63 (hand value) / 89.54 kΩ | 0.6738 / 0.8500 µA | 9.111 / 11.422 µA |

The resistances agree with the hand value R(25 °C) (1 + tc1 ΔT + tc2 ΔT²) to the last digit
shown, for example 132.479 kΩ x 0.7800 = 103.33 kΩ at 125 °C. On silicon the currents at
125 °C are therefore 25 to 29 % above the simulated ones. The supply current keeps its
margin (11.5 µA at ff, 1.8 V, 125 °C against 25 µA), but the unit current at ff, 125 °C
reaches 0.850 µA, above the operating-point row's 0.80 µA, which judges the simulator's
flat Rb (design review, LY-4).

| figure | value | run |
|---|---|---|
| DRC, LVS, extraction of the top cell | clean, every port matched | `make signoff`, commit 7c83dd6 |
| wiring capacitance, all nets | 1338.6 fF, of which the heater's own is 335.9 fF | same run, figure frontend.wiring_fF |

## heater

The heater is one metal-2 strip, 11.1 µm wide, drawn as sky130_fd_pr__res_generic_m2 with
the kit's metal-2 resistor marker over its body. It is a double spiral around the heated
zone, which holds the PNP array, the bias pair and Rb. From H1 at the foot of the outer
west row the strip winds inwards twice, clockwise, turns back on itself through one U-turn
on the south side and winds out beside itself. It then leaves along a fifth row under the
south side to H2 at the east edge. Every straight way out of the zone crosses at least four
runs. In normal operation both ports are open.

| port | layer | net |
|---|---|---|
| H1, H2 | met2 pads outside the marker | the two ends of the strip |

### Resistance on silicon and as extracted

Magic extracts the strip's centre line as its length, so it counts each of the 15 bends
as one square and the U-turn as two. The metal carries current like 0.559 squares at a
bend and 0.995 at the U-turn, so silicon reads lower than the extraction. The field solve
of `make heater-field` solves Laplace's equation on the drawn metal 2 between the marker's
two edges, where Magic places the device's terminals, and gives the silicon value. ngspice
reads no tref and gives the card's value at 27 °C. Read literally, the card's tref of
30 °C puts silicon at 27 °C another 0.95 % lower, so both readings are given.

| corner | extracted | silicon, card value | silicon, tref read literally |
|---|---|---|---|
| tt | 17.417 Ω | 16.465 Ω | 16.309 Ω |
| ss | 20.132 Ω | 19.031 Ω | 18.851 Ω |
| ff | 14.715 Ω | 13.911 Ω | 13.779 Ω |
| least margin to 13.6 to 20.4 Ω | 0.268 Ω (1.32 %) at ss | 0.311 Ω (2.29 %) at ff | 0.179 Ω (1.32 %) at ff |

The extracted column is row `heater_resistance` of `make signoff` at commit 7c83dd6. The
silicon columns are `make heater-field` at commit aa264fa, which builds the same heater:
132.318 squares from grids of 0.25, 0.125 and 0.0625 µm, extrapolated at order 1.25.

| figure | value | run |
|---|---|---|
| extracted device | sky130_fd_pr__res_generic_m2, w = 11.1 µm, l = 1553.65 µm (139.968 squares) | `make signoff`, commit 7c83dd6, lvs item heater |
| silicon squares | 132.318 | `make heater-field`, commit aa264fa |
| bends, U-turns | 15, 1 | `pytest -s tests/test_heater.py -k fifteen_bends`, commit 9e93650 |
| heated zone | 45.965 x 40.64 µm (west −20.32, south −20.32, east 25.645, north 20.32) | generator |
| outer area | 19 483 µm² (136.725 x 142.50 µm) | `make signoff`, commit 7c83dd6, figure heater.area_um2 |
| metal-2 area | 17 267.7 µm², of which 17 245.5 µm² under the marker | `pytest -s tests/test_heater.py -k metal_area_meets`, commit 9e93650, and `make heater-field`, commit aa264fa |
| wiring capacitance | 335.9 fF | `make signoff`, commit 7c83dd6, figure heater.wiring_fF |

### Pulse rating

You heat the core with pulses of 0.2 A for at most 0.5 s, as the paper does. The figures
below are hand estimates from the drawn metal and the card, with the silicon resistance at
the card's value.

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
