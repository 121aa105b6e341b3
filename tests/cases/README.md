# Test inputs written for the project's own checks

## Sweep files of the temperature-sweep bench

Inputs of the sweep post-processing (`intratherm.analysis.sweep`, tests in
`test_sweep_analysis.py`). Each file has the bench's format: a header line of column
names, then one row per temperature, fields separated by blanks, temperatures printed as
ngspice prints them (`-4.000000e+01`), voltages with 11 significant digits.

### How the curves are made

Unless a file says otherwise, it holds the 34 temperatures of the sweep, -40 to 125 °C in
5 °C steps, and:

| quantity | value |
|---|---|
| DEM average v(T) | a0 · T_K, a0 = 200 µV/K, T_K = T_C + 273.15, plus the bumps the file names |
| dVBE of state k | v(T) + (k − 2.5) · 0.4 mV · ((T_C − 42.5) / 82.5)² |
| VBE of state k | 1.2 V − 2 mV/K · T_K + (k − 2.5) · 0.2 mV |

The per-state terms cancel in the mean over k = 0..5 (the weights k − 2.5 sum to zero),
so the DEM average is v(T) itself, while each single state carries a bow of up to ±1 mV
at the ends: a linearity figure made from one state instead of the DEM average misses
every expected value below by at least 0.06 percentage points.

### The sum every case uses

S = Σ T_K² over the 34 temperatures, T_K = 233.15 + 5k, k = 0..33:

    S = 34 · 233.15² + 2 · 233.15 · 5 · Σk + 25 · Σk²,   Σk = 561,  Σk² = 33 · 34 · 67 / 6 = 12529
      = 1 848 203.365 + 1 307 971.5 + 313 225
      = 3 469 399.865 K²

For v = a0 · T_K plus bumps b_j at temperatures T_j, the slope of the line through the
origin is a = Σ T_K v / S = a0 + δ with δ = Σ b_j T_j / S. The residual v − a T_K is
b_j − δ T_j at a bump and −δ T_i at every other temperature.

### `sweep_hand_dip.txt`: the hand calculation

v = a0 · T_K except at 25 °C, where a dip b = −1 mV makes v = 59.63 − 1 = 58.63 mV.

    T_j = 298.15 K,  T_j² = 88 893.4225 K²,  T_j² / S = 0.025 622 132 345
    δ = b T_j / S = −1 mV · 298.15 / 3 469 399.865 = −0.085 937 053 µV/K
    a = 200 − 0.085 937 053 = 199.914 062 947 µV/K
    residual at 25 °C = b − δ T_j = b (1 − T_j² / S) = −1 mV · 0.974 377 867 655 = −0.974 377 868 mV
    largest other residual = |δ| · 398.15 K = 0.034 mV, so 25 °C is the worst point
    FS = v(125 °C) = 200 µV/K · 398.15 K = 79.63 mV
    dvbe_nonlin_pct = 100 · 0.974 377 868 / 79.63 = 1.223 631 631 %

The test compares with 1.2236316309 % at a relative 1e-6 and checks that each of these
slips lands elsewhere: twice the figure; a least-squares line with an intercept; the line
fitted against T in °C; the signed deviation v − a T_K taken without its magnitude (the
dip is negative, so that gives the 0.034 mV of the other points).

### `sweep_limit_over.txt`, `sweep_limit_under.txt`: either side of the 0.3 % limit

As the hand case, with the dip at 25 °C sized for a figure p:
b = −(p / 100) · FS / (1 − T_j² / S) = −(p / 100) · 79.63 mV / 0.974 377 867 655.

| file | p | b | v(25 °C) |
|---|---|---|---|
| `sweep_limit_over.txt` | 0.301 % | −0.245 989 064 4 mV | 59.384 010 935 6 mV |
| `sweep_limit_under.txt` | 0.299 % | −0.244 354 585 5 mV | 59.385 645 414 5 mV |

The largest other residual is under 0.009 mV, far below b.

### `sweep_ends_cold.txt`, `sweep_ends_hot.txt`: unequal deviations in both orders

Mirror images: bumps of +1.0 mV and +0.8 mV at the two ends, the larger at −40 °C in the
cold file and at 125 °C in the hot file. T_1 = 233.15 K, T_2 = 398.15 K.

| | cold: b1 = 1.0 mV, b2 = 0.8 mV | hot: b1 = 0.8 mV, b2 = 1.0 mV |
|---|---|---|
| Σ b T = b1 T_1 + b2 T_2 | 0.233 15 + 0.318 52 = 0.551 67 V K | 0.186 52 + 0.398 15 = 0.584 67 V K |
| δ = Σ b T / S | 0.159 010 210 µV/K | 0.168 521 941 µV/K |
| residual at −40 °C, b1 − δ T_1 | 0.962 926 770 mV | 0.760 709 109 mV |
| residual at 125 °C, b2 − δ T_2 | 0.736 690 085 mV | 0.932 902 989 mV |
| largest other residual, δ · 393.15 K | 0.063 mV | 0.066 mV |
| FS = 79.63 mV + b2 | 80.43 mV | 80.63 mV |
| dvbe_nonlin_pct | 1.197 223 386 % | 1.157 017 226 % |
| dvbe_worst_temp_c | −40 | 125 |

### `sweep_good.txt`: a complete bench output

The 34 temperatures plus a row at 27 °C (35 rows), v = a0 · T_K with no bump, the columns
in another order (temp_c last) and an extra column `idd_a` that the reader ignores.

| figure | value |
|---|---|
| dvbe_nonlin_pct | 0 (a straight line through the origin) |
| dvbe_slope_uv_per_k | 200 |
| dvbe_m40_mv, dvbe_27_mv, dvbe_125_mv | 200 µV/K × 233.15, 300.15, 398.15 K = 46.63, 60.03, 79.63 |
| vbe_m40_mv, vbe_27_mv, vbe_125_mv | 1200 − 2 mV/K × 233.15, 300.15, 398.15 K = 733.7, 599.7, 403.7 |

### `sweep_three_points.txt`: the fewest points, full scale inside the sweep

Three rows, −40, 27 and 125 °C, and a bump of +20 mV at 27 °C that lifts v(27 °C) to
60.03 + 20 = 80.03 mV, above v(125 °C) = 79.63 mV: the full scale is the largest v, not
the last one.

    S = 233.15² + 300.15² + 398.15² = 54 358.9225 + 90 090.0225 + 158 523.4225 = 302 972.3675 K²
    T_j² / S = 90 090.0225 / 302 972.3675 = 0.297 353 924 529
    residual at 27 °C = 20 mV · (1 − 0.297 353 924 529) = 14.052 921 509 mV
    other residuals = δ T_i, δ = 20 mV · 300.15 / S = 19.813 688 µV/K: 4.62 and 7.89 mV
    FS = 80.03 mV
    dvbe_nonlin_pct = 100 · 14.052 921 509 / 80.03 = 17.559 567 049 %, worst at 27 °C

### Files that must not give a figure

Each holds the first rows of the curves above, spoilt in one way.

| file | what is wrong |
|---|---|
| `sweep_empty.txt` | no bytes at all |
| `sweep_garbled.txt` | three lines of random text, no header |
| `sweep_missing_column.txt` | no `vbe_3_v` column |
| `sweep_short_row.txt` | line 4 has 12 fields, the header 13 |
| `sweep_repeated_column.txt` | `dvbe_1_v` twice in the header, in place of `vbe_0_v` |
| `sweep_nan.txt` | line 3 holds `nan` for `dvbe_2_v` |
| `sweep_text_field.txt` | line 3 holds `7.2340000000e-01V` for `vbe_1_v`, a unit glued to the number |
| `sweep_two_points.txt` | two temperatures, three are needed for a line and its deviation |
| `sweep_not_increasing.txt` | −35 °C twice, on lines 3 and 4 |
| `sweep_negative_dvbe.txt` | rows at −40, 27 and 125 °C, readable, but the DEM average is −200 µV/K · T_K: no positive full scale |

`sweep_hand_dip.txt` also serves as a file whose figures cannot all be made: its sweep has
no row at 27 °C.
