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

The file has no row at 27 °C, so its 27 °C figures are interpolated between 25 and 30 °C.
For dVBE the test expects 0.6 · 58.63 + 0.4 · 60.63 = 59.43 mV.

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

### The ends of the sweep

A quoted temperature may lie up to 1e-6 °C outside the sweep and still be read. Each file
holds three rows of the curves above, and the last row of the two tolerance files is
printed with the digits it needs (`1.249999991e+02`).

| file | rows | result |
|---|---|---|
| `sweep_tolerance_inside.txt` | −40, 27, 124.9999991 °C | dvbe_125_mv = 200 µV/K × 398.1499991 K = 79.62999982, vbe_125_mv = 1200 − 2 mV/K × 398.1499991 K = 403.7000018 |
| `sweep_tolerance_outside.txt` | −40, 27, 124.9999989 °C | refused, the sweep does not reach 125 °C |
| `sweep_starts_warm.txt` | −35, 27, 125 °C | refused, the sweep does not reach −40 °C |

### Files that must not give a figure

Each holds rows of the curves above, spoilt in one way.

| file | what is wrong |
|---|---|
| `sweep_empty.txt` | no bytes at all |
| `sweep_compressed.txt.gz` | `sweep_good.txt` compressed with gzip, so not text |
| `sweep_header_only.txt` | the header line and no rows |
| `sweep_garbled.txt` | three lines of random text, no header |
| `sweep_missing_column.txt` | no `vbe_3_v` column |
| `sweep_short_row.txt` | line 4 has 12 fields, the header 13 |
| `sweep_repeated_column.txt` | `dvbe_1_v` twice in the header, in place of `vbe_0_v` |
| `sweep_nan.txt` | line 3 holds `nan` for `dvbe_2_v` |
| `sweep_text_field.txt` | line 3 holds `7.2340000000e-01V` for `vbe_1_v`, a unit glued to the number |
| `sweep_inf.txt` | line 3 holds `inf` for `vbe_4_v` |
| `sweep_two_points.txt` | two temperatures, three are needed for a line and its deviation |
| `sweep_not_increasing.txt` | −35 °C twice, on lines 3 and 4 |
| `sweep_decreasing.txt` | 125, 120, 115 and 110 °C, written hot to cold |
| `sweep_negative_dvbe.txt` | rows at −40, 27 and 125 °C, readable, but the DEM average is −200 µV/K · T_K: no positive full scale |

## Loop-gain files of the stb bench

Inputs of the loop-gain post-processing (`intratherm.analysis.stb`, tests in
`test_stb_analysis.py`). Every `stb_*.txt` file is generated by `make_stb_cases.py` in
this folder, which you run from the repository root:

    .venv/bin/python tests/cases/make_stb_cases.py

It rewrites every file and prints the exact crossings of each analytic response, found by
root finding on T itself, and the exact step overshoot of the closed loops described under
Predicted overshoot. The files cannot say that they are generated, because the
wrdata format has no comment line. `test_case_files_match_their_generator` fails when a
file and the script disagree, so change the script and run it again rather than editing a
file.

Each file has the format that ngspice's `wrdata` writes with `wr_singlescale` and
`wr_vecnames`: a header line `frequency t_re t_im`, then one row per frequency, each value
with 9 significant digits. T is computed at the printed frequency and then rounded as
printed.

### How the responses are made

Unless a file says otherwise, its rows are those of the bench, 1 Hz to 10 GHz with 20 rows
per decade (201 rows, row k at 10^(k/20) Hz). Most responses are three equal poles,

    T = A0 / (1 + j r)³,   r = f / fp,   |T| = A0 / (1 + r²)^(3/2),   phase = −3 atan r

for which unity gain falls at r_u = √(A0^(2/3) − 1) with PM = 180° − 3 atan r_u. The
phase reaches −180° at r = √3, where |T| = A0 / 8, so GM = 20 log10(8 / A0).

### `stb_hand.txt`: the hand calculation

A0 = 4 and fp = 100 kHz.

| figure | by hand | value |
|---|---|---|
| dc_gain_db | 20 log10 4 (the 1 Hz row sits at 10⁻⁵ fp and loses 1.3e-9 dB) | 12.041 200 |
| ugf_khz | 100 · √(4^(2/3) − 1) = 100 · √1.519 842 1 | 123.281 876 |
| pm_deg | 180 − 3 atan 1.232 818 8 = 180 − 3 · 50.952 790 | 27.141 631 |
| phase_crossover_khz | 100 · √3 | 173.205 081 |
| gm_db | 20 log10(8 / 4) | 6.020 600 |

The module sees only the rows. It draws a straight line, the chord, between the two rows
around each crossing, in dB and degrees against log f. These are the rows involved:

| row k | f (kHz) | 20 log10 \|T\| (dB) | phase (deg) |
|---|---|---|---|
| 101 | 112.201 845 | 1.424 143 | −144.872 844 |
| 102 | 125.892 541 | −0.332 078 | −154.616 676 |
| 104 | 158.489 319 | −4.325 014 | −173.249 467 |
| 105 | 177.827 941 | −6.538 732 | −181.947 459 |

    unity gain       a = 1.424 143 / (1.424 143 + 0.332 078) = 0.810 913
                     ugf = 112.201 845 kHz · 10^(0.05 a) = 123.181 549 kHz
                     PM = 180 − 144.872 844 − a · 9.743 832 = 27.225 754°
    phase crossover  a = (180 − 173.249 467) / (181.947 459 − 173.249 467) = 0.776 102
                     f = 158.489 319 kHz · 10^(0.05 a) = 173.302 617 kHz
                     GM = 4.325 014 + a · 2.213 718 = 6.043 086 dB

The test compares the figures with these chord values at 1e-4 deg or dB, and at 1e-6
relative in frequency.

It also compares them with the exact values, within the chord's own error. Over one step
of h = 0.05 decade, a chord departs from a curve by at most h²/8 times the curve's second
derivative. The bound on a margin adds that sag on its own curve to the slope times the
shift of the crossing.

| crossing | slope and curvature against log f | bound | tolerance | chord − exact |
|---|---|---|---|---|
| unity gain | \|T\| −36.2 dB/decade and −66.1 dB/decade², phase −193.6 °/decade and +92.0 °/decade² | 0.13 % in frequency, 0.14° of PM | 0.15 %, 0.15° | −0.081 %, +0.084° |
| phase crossover | phase −171.4 °/decade and +197.3 °/decade², \|T\| −45.0 dB/decade and −51.8 dB/decade² | 0.083 % in frequency, 0.032 dB of GM | 0.1 %, 0.035 dB | +0.056 %, +0.022 dB |

The tolerances still catch every slip worth catching. Taking the row on either side of
the unity crossing instead of the chord gives a PM of 25.383° or 35.127°, and the rows on
either side of the phase crossover give a GM of 4.325 or 6.539 dB. Note that a chord drawn
on |T| itself instead of on dB gives a PM of 27.078°, inside the tolerance of the exact
value, which is why the figures are held to the chord worked out by hand as well.

### `stb_pm_over.txt`, `stb_pm_under.txt`, `stb_gm_over.txt`, `stb_gm_under.txt`: either side of the limits

The specification asks for PM ≥ 60° and GM ≥ 10 dB. Each file holds three equal poles with
the crossing that matters placed exactly on row 100 (100 kHz), so the chord adds no error
and the figure can sit 0.01 from the limit. For a phase margin p, r_u = tan((180° − p) / 3),
A0 = (1 + r_u²)^(3/2) and fp = 100 kHz / r_u. For a gain margin g, A0 = 8 · 10^(−g/20)
and fp = 100 kHz / √3.

| file | figure | A0 | fp (kHz) |
|---|---|---|---|
| `stb_pm_over.txt` | pm_deg = 60.01 | 2.224 203 406 | 119.189 441 |
| `stb_pm_under.txt` | pm_deg = 59.99 | 2.224 854 973 | 119.161 280 |
| `stb_gm_over.txt` | gm_db = 10.01 | 2.526 911 239 | 57.735 027 |
| `stb_gm_under.txt` | gm_db = 9.99 | 2.532 736 371 | 57.735 027 |

The test compares each figure at 1e-4 and checks which side of the limit it lands on.

### Unity crossings in both orders

`stb_bump_first_worse.txt` and `stb_bump_last_worse.txt` hold a loop whose |T| falls
through 1, rises above it again on a resonant bump and then falls a second time, so T has
three unity crossings:

    T_last  = 1000 (1 + s/ωz)² / [(1 + s/ω1) (1 + s/(Q ωr) + s²/ωr²) (1 + s/ωh1) (1 + s/ωh2)]
    T_first = T_last · 10 (1 + s/ωb) / (1 + s/ωa)

with f1 = 100 Hz, fz = 2 MHz, fr = 100 MHz, Q = 1, fh1 = 300 MHz, fh2 = 1 GHz,
fa = 20 kHz and fb = 200 kHz. The lag-lead of T_first costs phase at the first crossing
and leaves the bump alone. The generator prints these exact margins:

| file | crossing 1 | crossing 2, rising | crossing 3 | pm_deg from |
|---|---|---|---|---|
| `stb_bump_first_worse.txt` | 54.820° at 159.911 kHz | 129.390° at 37.697 MHz | 71.117° at 216.965 MHz | crossing 1 |
| `stb_bump_last_worse.txt` | 95.714° at 100.251 kHz | 129.117° at 37.698 MHz | 71.165° at 216.965 MHz | crossing 3 |

The chord reads each margin within 0.2°. At the rising crossing the phase leads by about
+50.6°, so the margin there is measured from +180° (180° − |phase|).

### A phase lead at unity gain

`stb_lead_worst.txt` and `stb_lead_not_worst.txt` hold a loop that falls through 1, comes
back up through it on a triple zero with the phase leading, and falls a third time:

    T = 10 (1 + s/ωz)³ / [(1 + s/ω1) (1 + s/ωh)³ (1 + s/ωf)²]

with f1 = 1 kHz, fz = 100 kHz, fh = 3 MHz, and ff = 3 GHz in the first file, 1 GHz in the
second. At the rising crossing near 293 kHz the phase is +106.95°, so its margin is
180° − 106.95° = 73.05°. A margin read as 180° + phase would give 286.95° there and hide it.
The generator prints these exact margins:

| file | crossing 1 | crossing 2, rising, phase leading | crossing 3 | pm_deg from |
|---|---|---|---|---|
| `stb_lead_worst.txt` | 112.382° at 10.104 kHz | 73.051° at 293.274 kHz | 81.659° at 267.815 MHz | crossing 2 |
| `stb_lead_not_worst.txt` | 112.381° at 10.104 kHz | 73.073° at 293.274 kHz | 63.502° at 253.628 MHz | crossing 3 |

The chord reads each margin within 0.2°. The far poles take the phase through −180° at
3.009 GHz (26.99 dB) and 1.009 GHz (17.54 dB), so both files give every figure.

### Phase crossovers in both orders

`stb_crossover_first_worse.txt` and `stb_crossover_last_worse.txt` hold a loop whose phase
passes −180° and later −540°:

    T = 1000 (1 − s/ωz)² / [(1 + s/ω1) (1 + s/ω2)⁴],   f1 = 10 Hz, fz = 1 MHz

The double right-half-plane zero adds lag while it raises |T|, so the second crossover can
have the smaller margin. A minimum-phase loop would need a sharp resonance for that,
because its |T| falls from one crossover to the next.

| file | f2 | at −180° | at −540° | gm_db from |
|---|---|---|---|---|
| `stb_crossover_first_worse.txt` | 20 MHz | 33.886 dB at 844.079 kHz | 40.300 dB at 49.692 MHz | −180° |
| `stb_crossover_last_worse.txt` | 100 MHz | 33.975 dB at 962.244 kHz | 25.840 dB at 242.834 MHz | −540° |

The chord reads each margin within 0.05 dB, and the test checks phase_crossover_khz to
tell which crossover was picked.

### `stb_wrapped.txt`: a phase past −180°

Three equal poles with A0 = 20 and fp = 100 kHz. The phase passes −180° at 173.205 kHz,
where |T| = 20 / 8 = 2.5, ahead of unity gain at r_u = √(20^(2/3) − 1) = 2.523 502.

| figure | by hand | value |
|---|---|---|
| ugf_khz | 100 · 2.523 502 | 252.350 |
| pm_deg | 180 − 3 · 68.382 831 | −25.148 |
| gm_db | 20 log10(8 / 20) | −7.959 |

A phase read with atan2 and not unwrapped gives +154.85° at unity gain, a false margin of
+25.15° where the loop has −25.15°. The test holds the figures to the tolerances of the hand case.

### Predicted overshoot

Besides the margins, the module prints `predicted_overshoot_pct`, the overshoot of the step
response of H = T/(1+T) computed from the rows of T. It interpolates Re T and Im T linearly
against ln f onto 40 000 points, up to the row after the last one where |T| is above
−60 dB, integrates y(t) = (2/π) ∫ Re H(ω) sin(ωt)/ω dω and takes the peak within 30 time
constants of the first unity-gain frequency. The final value is Re H at the lowest row.
An overshoot below 0.01 % is printed as 0, because the straight lines between rows leave
a settled response a few thousandths of a percent above its final value.

#### `stb_second_order_ringing.txt`, `stb_second_order_damped.txt`: the hand calculation

Two poles, T = A / [(1 + s/ω1)(1 + s/ω2)], make the closed loop exactly second order:

    H = A ω1 ω2 / (s² + (ω1 + ω2) s + (1 + A) ω1 ω2)
    ωn = √((1 + A) ω1 ω2),   ζ = (ω1 + ω2) / (2 ωn),   final value A / (1 + A)
    overshoot = exp(−π ζ / √(1 − ζ²))

| file | A | f1, f2 | fn | ζ | π ζ / √(1 − ζ²) | overshoot |
|---|---|---|---|---|---|---|
| `stb_second_order_ringing.txt` | 1000 | 1 kHz, 100 kHz | √(1001 · 10⁸) Hz = 316.385 840 kHz | 101 / 632.771 681 = 0.159 615 | 0.507 958 | 60.172 279 % |
| `stb_second_order_damped.txt` | 3 | 100 kHz, 100 kHz | √(4 · 10¹⁰) Hz = 200 kHz | 0.5 | π / √3 = 1.813 799 | 16.303 353 % |

The phase of two poles never reaches −180°, so the margins of these files are refused and
the command line fails on them. The tests call the prediction directly. They also check
the final value, 1000/1001 and 0.75.

`stb_hand.txt` has H = 4 / [(1 + s/ωp)³ + 4], with closed-loop poles at s/ωp = −1 − 4^(1/3)
= −2.587 401 and −1 + 4^(1/3) (1 ± j√3) / 2 = −0.206 299 ± j 1.374 730. The generator sums
the residues of these poles and prints the peak of the step, 54.267 530 % above its final
value of 0.8.

On these files the straight lines between rows flatten the resonance of H, so the prediction
reads low. The test allows for that loss, and no more:

| file | exact | module | allowance |
|---|---|---|---|
| `stb_second_order_ringing.txt` | 60.172 279 % | 60.090 % | 0.2 pp |
| `stb_second_order_damped.txt` | 16.303 353 % | 16.171 % | 0.2 pp |
| `stb_hand.txt` | 54.267 530 % | 53.897 % | 0.5 pp |

The allowance still catches every slip worth catching. A response taken twice gives 220.2 %
and 132.3 %. Half the response, or the response with its sign turned, never reaches the
final value and gives 0. A final value of 1 in place of A/(1 + A) gives 59.930 % for the
ringing case, 0.24 pp off, and 0 for the damped case, whose peak of 0.87 lies below 1.

#### `stb_overdamped.txt`: no overshoot

T = 2 / [(1 + s/ω1)(1 + s/ω2)(1 + s/ω3)] with f1 = 10 kHz, f2 = 1 MHz and f3 = 100 MHz. The
closed-loop poles are all real, at −30.6385 kHz, −979.1595 kHz and −100.0002 MHz (times 2π),
so the impulse response is positive and the step rises to its final value of 2/3 without
overshoot. The third pole takes the phase through −180° at 10.05 MHz with a gain margin of
74.15 dB, so the file gives every figure and the command line prints
`predicted_overshoot_pct = 0`. The computed response lies 0.0033 % above its final value at
its highest point, and the test checks that this excess stays between 0 and the 0.01 %
resolution, so the file keeps testing the rounding to 0.

The rounding itself is tested on short arrays with a final value of 0.75. A peak 1.01e-4
above it gives 0.0101 %, one 0.99e-4 above it gives 0, and a response that stays below it
gives 0, never −0. A greatest peak first or last in the array gives the same 20 %. A final
value of 0 or below is refused.

#### `stb_barely_stable.txt`, `stb_barely_unstable.txt`: either side of instability

The prediction needs a stable closed loop. The module counts the turns of 1 + T about the
origin along the lines between rows and refuses the prediction when the count is not zero.
Both files hold three equal poles with unity gain on row 100, as in the margin files.

| file | pm_deg | A0 | fp (kHz) | closed loop |
|---|---|---|---|---|
| `stb_barely_stable.txt` | +1 | 7.763 345 | 58.513 352 | poles at −0.5828 ± j 100.3387 kHz and −174.3745 kHz (times 2π), overshoot 85.019 981 % |
| `stb_barely_unstable.txt` | −1 | 8.247 218 | 56.961 913 | one turn of 1 + T, refused |

The stable loop has a Q of about 86, far sharper than the rows, so its prediction of
89.24 % is 4.2 pp high. The test allows 5 pp, because the file tests the refusal and not
the accuracy. `stb_wrapped.txt` and `stb_dc_phase_inside.txt` (whose phase margin is
27.23° − 88.18° = −60.96°) are unstable too. Their margins are still given by the module,
but the command line fails on them because the prediction is refused. A row where T is
exactly −1 puts a closed-loop pole on the imaginary axis and is refused as well. The test
makes one by setting row 104 of the hand case (158.5 kHz) to −1.

### Edges of the refusals

Each pair puts one file just inside a rule and one just past it. Unless a row of the table
says otherwise, T is that of the hand case and the rows run from 1 kHz to 10 MHz, 20 per
decade (81 rows).

| rule | inside | past |
|---|---|---|
| at least 10 rows | `stb_ten_rows.txt`, 10 rows from 10 kHz to 1 MHz, 4.5 per decade | `stb_nine_rows.txt`, its first 9 rows |
| \|T\| ≥ 1 at the lowest frequency | `stb_gain_above_one.txt`, A0 = 1.001, \|T\| = 1.000 850 at 1 kHz | `stb_no_gain.txt`, A0 = 0.999, \|T\| = 0.998 850 |
| phase within ±90° at the lowest frequency | `stb_dc_phase_inside.txt`, −89.9° at 1 kHz | `stb_dc_phase_outside.txt`, −90.1° |
| \|T\| < 1 at the highest frequency | `stb_hand.txt` | `stb_ends_above_unity.txt`, rows up to 112.2 kHz, where \|T\| = 1.178 |
| phase reaches −180° | `stb_hand.txt` | `stb_ends_before_crossover.txt`, rows up to 158.5 kHz, where the phase is −173.25° |
| \|T\| ≤ −40 dB at the highest frequency, for the prediction | the first 118 rows of `stb_hand.txt`, up to 707.9 kHz, the last row scaled to −40.01 dB | the same rows, the last at −39.99 dB |
| 1 + T does not turn about the origin, for the prediction | `stb_barely_stable.txt` | `stb_barely_unstable.txt` |

The −40 dB pair is built by the test from the rows of the hand case, not by the generator.
The accepted one predicts within 0.02 pp of the whole file.

The two DC-phase files turn the hand case's T by a constant angle, 89.9° − 3 atan 0.01 =
88.181 184° inside and 90.1° − 3 atan 0.01 = 88.381 184° past the limit, so the 1 kHz row
lands on −89.9° or −90.1°. The accepted one keeps the hand case's rows and magnitudes, so
its pm_deg is the chord's 27.225 754° less 88.181 184°. The accepted gain file gives
dc_gain_db = 20 log10 1.001 − 30 log10 1.0001 = 0.007 378 7 dB.

`stb_columns_reordered.txt` holds the hand case with its columns in the order
`t_im frequency t_mag t_re`, where `t_mag` is |T| and must be ignored. Its figures equal
those of `stb_hand.txt`.

### Files that must not give a figure

Besides the files past an edge, these responses have no margin to report:

| file | what is wrong |
|---|---|
| `stb_positive_feedback.txt` | −T of the hand case, whose phase at 1 kHz is 178.28° |
| `stb_two_poles.txt` | T = 100 / [(1 + s/ω1)(1 + s/ω2)] with f1 = 1 kHz and f2 = 1 MHz, rows 1 kHz to 1 GHz, whose phase tends to −180° and never reaches it |

These are damaged copies of the first twelve rows of the hand case (1 kHz to 3.55 kHz):

| file | what is wrong |
|---|---|
| `stb_empty.txt` | no bytes at all |
| `stb_binary.txt` | the twelve rows as packed 8-byte doubles, not text |
| `stb_garbled.txt` | three lines of simulator complaints, no header |
| `stb_no_header.txt` | the rows without their header line |
| `stb_missing_column.txt` | no `t_im` column |
| `stb_repeated_column.txt` | `t_re` twice, in place of `t_im` |
| `stb_short_row.txt` | line 5 has 2 fields, the header 3 |
| `stb_long_row.txt` | line 5 has 4 fields |
| `stb_nan.txt` | line 3 holds `nan` for `t_re` |
| `stb_text_field.txt` | line 3 holds `1.12201845e+03Hz` for the frequency, a unit glued to the number |
| `stb_not_increasing.txt` | lines 4 and 5 hold the same row |
| `stb_zero_frequency.txt` | line 2 holds frequency 0, as a linear sweep from 0 Hz would |
| `stb_zero_row.txt` | line 6 holds T = 0, which has no phase |

The tests also refuse a file that does not exist and a folder given in place of a file.

## A sign-off run in miniature for the datasheet figures

Inputs of `intratherm.figures` (tests in `test_figures.py`). `figures_run/` has the layout
of a sign-off run folder with two corners, tt and ss, three temperatures and three Monte
Carlo samples, so the command is run on it with `--corners tt,ss --samples 3`.
`figures_spoilt/` holds single files that must be refused. The logs keep only the lines of
an ngspice log that matter here: a few lines of the simulator's preamble, the `meas`
results, the figure lines in mV and the DEM average.

### Sweeps

`spec/sweep/<corner>/dvbe_sweep.txt` holds rows at −40, 27 and 125 °C, made as the sweep
files above, with a0 = 200 µV/K and VBE from 1.2 V at tt, and a0 = 201 µV/K and VBE from
1.21 V at ss. The per-state terms cancel in the DEM average.

| corner | VBE at −40, 27, 125 °C (mV) | ΔVBE at −40, 27, 125 °C (mV) |
|---|---|---|
| tt | 733.7, 599.7, 403.7 | 46.63, 60.03, 79.63 |
| ss | 743.7, 609.7, 413.7 | 46.863 15, 60.330 15, 80.028 15 |

VBE of state 0 lies 0.5 mV below the mean, so a table made from one state misses by far
more than the test's relative 1e-9.

### DEM logs: the hand calculation

`spec/dem/tt_temp_27/run.log` holds six unequal states:

| state | 0 | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|---|
| ΔVBE (mV) | 41.0 | 41.5 | 42.0 | 42.5 | 43.0 | 45.0 |
| VBE (mV) | 640 | 641 | 642 | 643 | 644 | 646 |

    DEM average of ΔVBE = 255 / 6 = 42.5 mV, and the bench prints dvbe_mv = 4.25e+01
    mean VBE = 3856 / 6 = 642.666 667 mV

`spec/dem/ss_temp_27/run.log` holds six equal states of 42.6 mV and 650.1 mV.

### Monte Carlo samples: the hand calculation

`tt_temp_27_sample_1` to `_3` average 42.0, 42.1 and 42.5 mV. The six states of each sample
are offset from its average by these amounts, which sum to zero:

| sample | state 0 | state 1 | state 2 | state 3 | state 4 | state 5 | largest departure |
|---|---|---|---|---|---|---|---|
| 1 | −0.4 mV | +0.3 mV | −0.1 mV | +0.1 mV | −0.1 mV | +0.2 mV | 0.4 mV, state 0 |
| 2 | −0.2 mV | +0.5 mV | −0.1 mV | +0.1 mV | −0.3 mV | 0 | 0.5 mV, state 1 |
| 3 | −0.3 mV | +0.2 mV | −0.1 mV | −0.2 mV | −0.2 mV | +0.6 mV | 0.6 mV, state 5 |

The greatest departure over the samples is 0.6 mV, at sample 3, state 5, and the median of
the three is 0.5 mV. The greatest comes last in the file's order and first when the test
reverses the samples, and it lies in the last state of its sample where sample 1's lies
in the first. A signed offset in place of its magnitude names state 1 of sample 1.

    mean = 126.6 / 3 = 42.2 mV
    deviations −0.2, −0.1, +0.3 mV, squares summing to 0.14 mV²
    sigma = √(0.14 / 2) = 0.264 575 131 mV
    sigma / mean = 0.006 269 552 870

The sign-off's dvbe_spread divides by n − 1 (its 40 samples give 6.482 557 83e-5 that way).
Dividing by n gives 0.005 119 068, which the test's relative 1e-9 refuses.

### Residuals

The sweeps of both corners are straight lines through 0 K, so every residual of the DEM
average from its line is zero within the printed digits (the test allows 1e-4 µV). The
hand value of the residual plot comes from `sweep_hand_dip.txt` above: −974.377 868 µV at
25 °C, and −δ T_K = 0.085 937 053 µV/K · 398.15 K = 34.216 µV at 125 °C.

`figures_run/` holds no sign-off report, so the plots made from it are captioned as a run
in that folder. The caption of a sign-off run is tested on a report written by the test.

### Specification values

`spec/values.csv` holds eight rows in the sign-off's format:

| row | least | nominal | greatest | what it tests |
|---|---|---|---|---|
| supply_current | 3.0 at ss | 5.0 | 9.0 at ff | one value at each corner |
| unit_current | 0.41 at 1.62 V | 0.42 at 1.8 V | 0.43 at 1.98 V | three tt, 27 °C values, the nominal one at 1.8 V |
| phase_margin | 70.5, first | 80.0 | 90.25, last | least first, greatest last |
| gain_margin | 19.0, last | 25.0 | 30.0, first | greatest first, least last |
| startup_fast_ramp | 0.33 | none | 0.57 | tt at −40 and 125 °C only |
| dvbe_spread | 0.006 269 55 | 0.006 269 55 | 0.006 269 55 | a note after the conditions, no unit |
| dvbe_linearity | 0.12 | 0.12 | 0.15 | tt without conditions |
| area | 18 684.6 | none | 18 684.6 | a description, no corner |

The test reads the rows in the file's order and reversed.

### Files that must not give a figure

| file | what is wrong |
|---|---|
| `dem_garbled.log` | `dvbe_3_mv = 4x.5` |
| `dem_nan.log` | `vbe_2_mv = nan` |
| `dem_empty_value.log` | `dvbe_mv = ` with no value |
| `dem_unparsed.log` | `dvbe_4_mv: 43`, a line that is neither a figure nor a `meas` result |
| `dem_missing_state.log` | no lines for state 5 |
| `dem_seventh_state.log` | a `dvbe_6_mv` line |
| `dem_repeated.log` | `dvbe_2_mv` printed twice |
| `dem_average_twice.log` | dvbe_mv = 85 mV, twice the states' mean |
| `dem_average_outside.log` | dvbe_mv 1.1 µV above the states' mean, past the 1 µV allowed for the printed digits |
| `values_garbled.csv` | value `5.0x` |
| `values_nan.csv` | value `nan` |
| `values_empty_value.csv` | no value |
| `values_short_row.csv` | four fields |
| `values_unparsed_condition.csv` | `temp27` without its `=` |
| `values_unparsed_where.csv` | conditions after `typical`, which is not a corner |
| `values_bad_header.csv` | fields separated by semicolons |
| `values_header_only.csv` | the header and no values |
| `values_mixed_units.csv` | one row in uA and mA |
| `values_mixed_netlists.csv` | one row from the layout and the schematic |
| `values_two_nominal.csv` | two tt values, one at 27 °C and one at 1.8 V |

`dem_average_inside.log` is the partner of `dem_average_outside.log`, 0.9 µV above the
mean, and is read. The tests remove files and sample folders from a copy of
`figures_run/` for the cases of a missing file.

## The heater at −40 and 125 °C

`heater_hot_cold.csv` holds one case for each of tt, ss and ff at −40 and at 125 °C. Each
line names the corner, the temperature and whether the row `heater_resistance` holds there
on the extracted heater (`holds`) or misses it (`misses`). `test_heater.py` runs the heater
bench at those points and holds each case to the row. A case marked `misses` is an expected
failure, and a strict one, so a heater that comes back inside the row fails the suite until
the line is changed.
