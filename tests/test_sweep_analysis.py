"""Temperature-sweep post-processing."""
from __future__ import annotations

import shutil
from pathlib import Path

import numpy as np
import pytest

from intratherm.analysis.sweep import (
    ZERO_CELSIUS_K, SweepFileError, dem_average, figures, fit_through_origin, main, nonlinearity,
    read_sweep)

# Expected values are worked by hand in cases/README.md
from tests.conftest import run_module

CASES = Path(__file__).resolve().parent / "cases"
REPO = CASES.parents[1]

HAND_PCT = 1.2236316309
HAND_SLOPE_V_PER_K = 199.914062947e-6
HAND_FULL_SCALE_V = 79.63e-3


def dem_dvbe(name: str) -> tuple[np.ndarray, np.ndarray]:
    sweep = read_sweep(CASES / name)
    return sweep.temp_c, dem_average(sweep.dvbe_v)


def test_hand_calculation():
    temp_c, v = dem_dvbe("sweep_hand_dip.txt")
    found = nonlinearity(temp_c, v)
    assert found.pct == pytest.approx(HAND_PCT, rel=1e-6)
    assert found.worst_temp_c == 25
    assert found.slope_v_per_k == pytest.approx(HAND_SLOPE_V_PER_K, rel=1e-6)
    assert found.full_scale_v == pytest.approx(HAND_FULL_SCALE_V, rel=1e-9)


def twice(temp_c, v):
    return 2 * nonlinearity(temp_c, v).pct


def with_intercept(temp_c, v):
    temp_k = temp_c + 273.15
    slope, intercept = np.polyfit(temp_k, v, 1)
    return 100 * np.max(np.abs(v - (slope * temp_k + intercept))) / v.max()


def in_celsius(temp_c, v):
    slope = fit_through_origin(temp_c, v)
    return 100 * np.max(np.abs(v - slope * temp_c)) / v.max()


def signed(temp_c, v):
    temp_k = temp_c + 273.15
    return 100 * np.max(v - fit_through_origin(temp_k, v) * temp_k) / v.max()


@pytest.mark.parametrize("wrong", [twice, with_intercept, in_celsius, signed])
def test_each_slip_misses_the_hand_value(wrong):
    assert wrong(*dem_dvbe("sweep_hand_dip.txt")) != pytest.approx(HAND_PCT, rel=1e-6)


@pytest.mark.parametrize("name, worst_temp_c, pct", [
    ("sweep_ends_cold.txt", -40, 1.1972233863),
    ("sweep_ends_hot.txt", 125, 1.1570172257),
])
def test_largest_deviation_is_picked_in_both_orders(name, worst_temp_c, pct):
    found = nonlinearity(*dem_dvbe(name))
    assert found.worst_temp_c == worst_temp_c
    assert found.pct == pytest.approx(pct, rel=1e-6)


def test_just_over_the_limit():
    pct = nonlinearity(*dem_dvbe("sweep_limit_over.txt")).pct
    assert pct > 0.3
    assert pct == pytest.approx(0.301, rel=1e-6)


def test_just_under_the_limit():
    pct = nonlinearity(*dem_dvbe("sweep_limit_under.txt")).pct
    assert pct < 0.3
    assert pct == pytest.approx(0.299, rel=1e-6)


def test_full_scale_is_the_largest_value_not_the_last():
    sweep = read_sweep(CASES / "sweep_three_points.txt")
    found = nonlinearity(sweep.temp_c, dem_average(sweep.dvbe_v))
    assert found.full_scale_v == pytest.approx(80.03e-3, rel=1e-9)
    assert found.worst_temp_c == 27
    assert found.pct == pytest.approx(17.5595670491, rel=1e-6)
    assert figures(sweep)["dvbe_27_mv"] == pytest.approx(80.03, rel=1e-9)


# A line of 0.25 per kelvin through 300, 400 and 500 K, with residuals of +4, +2 and -4
# that leave the fit exact, and their mirror image. Every value is exact in binary.
TIE_KELVIN = np.array([300.0, 400.0, 500.0])
TIE_VALUES = [np.array([79.0, 102.0, 121.0]), np.array([71.0, 98.0, 129.0])]


@pytest.mark.parametrize("v", TIE_VALUES, ids=["cold_high", "cold_low"])
@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_the_coldest_of_equal_deviations_is_reported(v, order):
    temp_c = TIE_KELVIN - ZERO_CELSIUS_K
    assert np.array_equal(temp_c + ZERO_CELSIUS_K, TIE_KELVIN)
    found = nonlinearity(temp_c[::order], v[::order])
    assert found.slope_v_per_k == 0.25
    assert found.worst_temp_c == temp_c[0]
    assert found.pct == 100 * 4 / v.max()


@pytest.mark.parametrize("temp_k, v, problem", [
    (np.array([233.15, 300.15, 398.15]), np.array([0.05, 0.06]), "must be equal 1-D arrays"),
    (np.full((3, 2), 300.0), np.full((3, 2), 0.06), "must be equal 1-D arrays"),
    (np.zeros(3), np.full(3, 0.06), "no non-zero temperature"),
], ids=["unequal_lengths", "two_dimensional", "all_at_zero_kelvin"])
def test_the_fit_refuses_what_it_cannot_fit(temp_k, v, problem):
    with pytest.raises(ValueError, match=problem):
        fit_through_origin(temp_k, v)


def test_no_positive_full_scale_is_refused():
    temp_c = np.array([-40.0, 27.0, 125.0])
    with pytest.raises(ValueError, match="full scale"):
        nonlinearity(temp_c, -1e-3 * (temp_c + 273.15))


def test_figures_of_a_complete_bench_output():
    found = figures(read_sweep(CASES / "sweep_good.txt"))
    assert found.pop("dvbe_nonlin_pct") < 1e-9
    found.pop("dvbe_worst_temp_c")  # any temperature: every deviation is zero
    assert found == pytest.approx({
        "dvbe_slope_uv_per_k": 200.0,
        "dvbe_m40_mv": 46.63, "dvbe_27_mv": 60.03, "dvbe_125_mv": 79.63,
        "vbe_m40_mv": 733.7, "vbe_27_mv": 599.7, "vbe_125_mv": 403.7,
    }, rel=1e-9)


UNREADABLE = [
    ("sweep_absent.txt", "No such file"),
    ("sweep_empty.txt", "empty file"),
    ("sweep_garbled.txt", "line 1: missing column temp_c, dvbe_0_v"),
    ("sweep_missing_column.txt", "missing column vbe_3_v$"),
    ("sweep_short_row.txt", "line 4: 12 fields, the header has 13"),
    ("sweep_repeated_column.txt", "line 1: repeated column dvbe_1_v$"),
    ("sweep_nan.txt", "line 3: dvbe_2_v: 'nan' is not a finite number"),
    ("sweep_text_field.txt", "line 3: vbe_1_v: '7.2340000000e-01V' is not a number"),
    ("sweep_compressed.txt.gz", "not a text file"),
    ("sweep_header_only.txt", "0 temperature points, at least 3"),
    ("sweep_inf.txt", "line 3: vbe_4_v: 'inf' is not a finite number"),
    ("sweep_two_points.txt", "2 temperature points, at least 3"),
    ("sweep_not_increasing.txt", "line 4: temperature -35 C does not exceed"),
    ("sweep_decreasing.txt", "line 3: temperature 120 C does not exceed the previous 125 C"),
]

# Readable, but short of a quoted temperature
SHORT_OF_A_QUOTED_TEMPERATURE = [
    ("sweep_tolerance_outside.txt", r"\(-40 to 124.9999989 C\) does not reach 125 C"),
    ("sweep_starts_warm.txt", r"\(-35 to 125 C\) does not reach -40 C"),
]


@pytest.mark.parametrize("name, problem", UNREADABLE)
def test_unreadable_file_is_refused(name, problem):
    with pytest.raises(SweepFileError, match=problem):
        read_sweep(CASES / name)


def test_a_quoted_temperature_between_points_is_interpolated():
    """sweep_hand_dip has no 27 C row: v = 200 uV/K * T_K everywhere but at 25 C, where it
    dips by 1 mV, so at 27 C (2/5 of the way from 25 to 30 C) the average reads
    0.6 * (200e-6 * 298.15 - 1e-3) + 0.4 * (200e-6 * 303.15) = 59.43 mV."""
    assert figures(read_sweep(CASES / "sweep_hand_dip.txt"))["dvbe_27_mv"] == pytest.approx(59.43, rel=1e-9)


def test_a_quoted_temperature_outside_the_sweep_is_refused(tmp_path):
    rows = (CASES / "sweep_good.txt").read_text().splitlines()
    (tmp_path / "short.txt").write_text("\n".join(rows[:-3]) + "\n")
    with pytest.raises(SweepFileError, match="does not reach 125 C"):
        figures(read_sweep(tmp_path / "short.txt"))


def test_a_quoted_temperature_just_inside_the_tolerance_is_read():
    found = figures(read_sweep(CASES / "sweep_tolerance_inside.txt"))
    assert found["dvbe_125_mv"] == pytest.approx(79.62999982, rel=1e-9)
    assert found["vbe_125_mv"] == pytest.approx(403.7000018, rel=1e-9)


@pytest.mark.parametrize("name, problem", SHORT_OF_A_QUOTED_TEMPERATURE,
                         ids=[name for name, _ in SHORT_OF_A_QUOTED_TEMPERATURE])
def test_a_sweep_short_of_a_quoted_temperature_is_refused(name, problem):
    with pytest.raises(SweepFileError, match=problem):
        figures(read_sweep(CASES / name))


@pytest.mark.parametrize("name", [name for name, _ in UNREADABLE + SHORT_OF_A_QUOTED_TEMPERATURE]
                         + ["sweep_negative_dvbe.txt"])
def test_cli_fails_loudly(name, capsys):
    assert main([str(CASES / name)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("sweep: ERROR ")


def test_cli_fails_without_file_or_signoff_dir(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def run_cli(*args: str, signoff_dir: Path | None = None):
    return run_module("intratherm.analysis.sweep", *args, signoff_dir=signoff_dir)


def test_cli_reads_the_run_folder(tmp_path):
    shutil.copy(CASES / "sweep_good.txt", tmp_path / "dvbe_sweep.txt")
    done = run_cli(signoff_dir=tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["dvbe_nonlin_pct"]) < 1e-9
    assert printed["dvbe_27_mv"] == "60.03"
    assert len(printed) == 9


def test_cli_exit_status_on_a_garbled_file():
    done = run_cli(str(CASES / "sweep_garbled.txt"))
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr.startswith("sweep: ERROR ")


def test_dem_average_is_the_mean_of_the_six_states():
    per_state = read_sweep(CASES / "sweep_hand_dip.txt").dvbe_v
    by_loop = []
    for row in per_state.tolist():
        total = 0.0
        for value in row:
            total += value
        by_loop.append(total / len(row))
    assert dem_average(per_state) == pytest.approx(by_loop, rel=1e-14)


def test_dem_average_needs_six_states():
    with pytest.raises(ValueError, match="DEM state"):
        dem_average(np.ones((34, 5)))
