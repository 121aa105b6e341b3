"""Tests of the sweep and DEM post-processing on the sweep files in tests/cases.

Every expected value comes from the hand arithmetic of *Test inputs written for the
project's own checks*, section "Sweep files of the temperature-sweep bench".
"""
from __future__ import annotations

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from intratherm.analysis.dem import dem_figures
from intratherm.analysis.sweep import (
    SweepFileError, dem_average, figures, fit_through_origin, main, nonlinearity, read_sweep)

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
    ("sweep_two_points.txt", "2 temperature points, at least 3"),
    ("sweep_not_increasing.txt", "line 4: temperature -35 C does not exceed"),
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


@pytest.mark.parametrize("name", [name for name, _ in UNREADABLE]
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


def run_cli(*args: str, signoff_dir: Path | None = None) -> subprocess.CompletedProcess:
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if signoff_dir is not None:
        env["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, "-m", "intratherm.analysis.sweep", *args],
                          cwd=REPO, env=env, capture_output=True, text=True, timeout=60)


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


def test_dem_figures():
    found = dem_figures([60.0, 60.1, 59.9, 60.2, 59.8, 60.0])
    assert found["dvbe_mv"] == pytest.approx(360.0 / 6, rel=1e-12)
    assert found["dvbe_state_spread_pct"] == pytest.approx(100 * 0.4 / 60.0, rel=1e-9)


@pytest.mark.parametrize("per_state_mv", [
    [60.0, 60.1, 59.9, 60.2, 59.8],
    [60.0, 60.1, 59.9, math.nan, 59.8, 60.0],
])
def test_dem_figures_need_six_finite_states(per_state_mv):
    with pytest.raises(ValueError):
        dem_figures(per_state_mv)
