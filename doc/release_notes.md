# Release notes

## Release 1: the front end

Release 1 holds the analog front end of the temperature sensor. It contains the layout
primitives, the eight leaf cells and the top cell `frontend`, their benches, and the sign-off
configuration `signoff/frontend.toml`. The DEM sequencer, the calibration arithmetic and
the trim-word SRAM belong to later releases and are not in it.

`make signoff` ends with SIGNOFF OPEN for the front end at commit 3ac50a7. DRC, LVS and
extraction are clean on every leaf cell and on the top cell, and 15 of the 16 specification
rows are met at every corner and under mismatch. The datasheet gives every figure.

### Out of reach: heater_resistance at −40 and 125 °C

The heater meets 17 Ω ± 20 % at 27 °C at every corner, as extracted and on silicon, but
not over −40 to 125 °C. The row is out of reach for a metal-2 heater, because metal 2's
temperature coefficient spreads the resistance over that range by more than the row
allows (*Sizing study of the front end*, Heater). The heater as built reads 11.551 Ω at
ff, −40 °C and 26.227 Ω at ss, 125 °C. The best figure reached is 25.906 Ω at ss, 125 °C,
with 11.409 Ω at ff, −40 °C, by a strip shortened until silicon at ff at 27 °C lies on
13.6 Ω. That strip was not kept, because it leaves the row at 27 °C no margin on silicon.
The row stands in `signoff/pending` with the records of three attempts.

### Other open items

| item | state |
|---|---|
| fault `rb_segment_shorted_supply` | not caught by the supply row, as the design expects. The unit-current row catches the same short |
| DEM sequencer, calibration model and error rows, fault `skipped_rotation`, fault `mu_alpha_over_x` | release 2, not built |
| trim-word SRAM | release 3, not built |
