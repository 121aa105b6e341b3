"""Tests of the loop-gain margins."""
from __future__ import annotations

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from intratherm.analysis.stb import (
    LoopGainFileError, ResponseError, figures, main, phase_crossovers, read_loop_gain,
    unity_crossings)

CASES = Path(__file__).resolve().parent / "cases"
REPO = CASES.parents[1]

# Hand case against the exact response, within the chord's error on 20 rows a decade
HAND_EXACT = {
    "dc_gain_db": (12.041200, 1e-6),
    "ugf_khz": (123.281876, 123.281876 * 1.5e-3),
    "pm_deg": (27.141631, 0.15),
    "gm_db": (6.020600, 0.035),
    "phase_crossover_khz": (173.205081, 173.205081 * 1e-3),
}

# Hand case against the chord between the rows around each crossing
HAND_CHORD = {
    "ugf_khz": 123.181549,
    "pm_deg": 27.225754,
    "gm_db": 6.043086,
    "phase_crossover_khz": 173.302617,
}
CHORD_TOLERANCE = 1e-4
CHORD_TOLERANCE_RELATIVE = 1e-6


def figures_of(name: str) -> dict[str, float]:
    return figures(read_loop_gain(CASES / name))


@pytest.mark.parametrize("name", list(HAND_EXACT))
def test_hand_case_matches_the_exact_response(name):
    value, tolerance = HAND_EXACT[name]
    assert figures_of("stb_hand.txt")[name] == pytest.approx(value, abs=tolerance)


@pytest.mark.parametrize("name", list(HAND_CHORD))
def test_hand_case_matches_the_chord_worked_by_hand(name):
    found = figures_of("stb_hand.txt")[name]
    if name.endswith("_khz"):
        assert found == pytest.approx(HAND_CHORD[name], rel=CHORD_TOLERANCE_RELATIVE)
    else:
        assert found == pytest.approx(HAND_CHORD[name], abs=CHORD_TOLERANCE)


def first_row_below_unity(loop):
    return int(np.flatnonzero(loop.magnitude_db < 0)[0])


def first_row_past_crossover(loop):
    return int(np.flatnonzero(loop.phase_deg < -180)[0])


def margin_at_the_row_after(loop):
    return 180 + loop.phase_deg[first_row_below_unity(loop)]


def margin_at_the_row_before(loop):
    return 180 + loop.phase_deg[first_row_below_unity(loop) - 1]


def margin_from_linear_magnitude(loop):
    i = first_row_below_unity(loop)
    magnitude = np.abs(loop.t[i - 1:i + 1])
    share = (magnitude[0] - 1) / (magnitude[0] - magnitude[1])
    return 180 + loop.phase_deg[i - 1] + share * (loop.phase_deg[i] - loop.phase_deg[i - 1])


def margin_with_the_sign_swapped(loop):
    return 180 - (-180 + figures(loop)["pm_deg"])


def gain_margin_at_the_row_after(loop):
    return -loop.magnitude_db[first_row_past_crossover(loop)]


def gain_margin_at_the_row_before(loop):
    return -loop.magnitude_db[first_row_past_crossover(loop) - 1]


@pytest.mark.parametrize("slip, name", [
    (margin_at_the_row_after, "pm_deg"),
    (margin_at_the_row_before, "pm_deg"),
    (margin_from_linear_magnitude, "pm_deg"),
    (margin_with_the_sign_swapped, "pm_deg"),
    (gain_margin_at_the_row_after, "gm_db"),
    (gain_margin_at_the_row_before, "gm_db"),
])
def test_each_slip_misses_the_chord_worked_by_hand(slip, name):
    found = slip(read_loop_gain(CASES / "stb_hand.txt"))
    assert found != pytest.approx(HAND_CHORD[name], abs=100 * CHORD_TOLERANCE)


@pytest.mark.parametrize("name, figure, value, passes", [
    ("stb_pm_over.txt", "pm_deg", 60.01, True),
    ("stb_pm_under.txt", "pm_deg", 59.99, False),
    ("stb_gm_over.txt", "gm_db", 10.01, True),
    ("stb_gm_under.txt", "gm_db", 9.99, False),
])
def test_either_side_of_the_specification_limit(name, figure, value, passes):
    limit = {"pm_deg": 60.0, "gm_db": 10.0}[figure]
    found = figures_of(name)[figure]
    assert found == pytest.approx(value, abs=1e-4)
    assert (found >= limit) == passes


BUMP_MARGINS_DEG = {
    "stb_bump_first_worse.txt": (54.8204, 230.6100, 71.1169),
    "stb_bump_last_worse.txt": (95.7140, 230.8832, 71.1645),
}


@pytest.mark.parametrize("name, worst", [
    ("stb_bump_first_worse.txt", 0),
    ("stb_bump_last_worse.txt", 2),
])
def test_least_phase_margin_of_three_unity_crossings_in_both_orders(name, worst):
    loop = read_loop_gain(CASES / name)
    margins = [crossing.phase_margin_deg for crossing in unity_crossings(loop)]
    assert margins == pytest.approx(BUMP_MARGINS_DEG[name], abs=0.2)
    assert int(np.argmin(margins)) == worst
    assert figures(loop)["pm_deg"] == margins[worst]
    assert figures(loop)["ugf_khz"] == pytest.approx(unity_crossings(loop)[0].frequency_hz / 1e3,
                                                     rel=1e-12)


@pytest.mark.parametrize("name, worst, margins_db, frequencies_khz", [
    ("stb_crossover_first_worse.txt", 0, (33.8861, 40.2996), (844.0785, 49692.48)),
    ("stb_crossover_last_worse.txt", 1, (33.9746, 25.8397), (962.2436, 242834.37)),
])
def test_least_gain_margin_of_two_phase_crossovers_in_both_orders(
        name, worst, margins_db, frequencies_khz):
    loop = read_loop_gain(CASES / name)
    crossovers = phase_crossovers(loop)
    assert [crossing.gain_margin_db for crossing in crossovers] == pytest.approx(margins_db, abs=0.05)
    assert [crossing.phase_deg for crossing in crossovers] == pytest.approx([-180, -540], abs=1e-9)
    found = figures(loop)
    assert found["gm_db"] == crossovers[worst].gain_margin_db
    assert found["phase_crossover_khz"] == pytest.approx(frequencies_khz[worst], rel=2e-3)


def test_wrapped_phase_gives_no_false_margin():
    loop = read_loop_gain(CASES / "stb_wrapped.txt")
    wrapped = np.degrees(np.angle(loop.t))
    assert np.any(np.diff(wrapped) > 180), "the file never wraps: the case tests nothing"
    found = figures(loop)
    assert found["pm_deg"] == pytest.approx(-25.148493, abs=0.15)
    assert found["gm_db"] == pytest.approx(-7.958800, abs=0.035)
    assert found["ugf_khz"] == pytest.approx(252.350213, rel=1.5e-3)
    assert found["phase_crossover_khz"] == pytest.approx(173.205081, rel=1e-3)


def test_columns_in_another_order_with_an_extra_column():
    assert figures_of("stb_columns_reordered.txt") == figures_of("stb_hand.txt")


def test_ten_rows_are_enough():
    found = figures_of("stb_ten_rows.txt")
    assert list(found) == list(HAND_EXACT)
    assert all(math.isfinite(value) for value in found.values())


def test_gain_just_above_one_at_the_lowest_frequency():
    """|T| = 1.001 / (1 + 0.01^2)^1.5 at the 1 kHz row."""
    assert figures_of("stb_gain_above_one.txt")["dc_gain_db"] == pytest.approx(0.00737873, abs=1e-7)


def test_phase_just_inside_the_limit_at_the_lowest_frequency():
    """The hand case turned by 88.181184 deg: the same rows, so the chord's margin less the turn."""
    found = figures_of("stb_dc_phase_inside.txt")
    assert found["pm_deg"] == pytest.approx(HAND_CHORD["pm_deg"] - 88.181184, abs=CHORD_TOLERANCE)
    assert found["ugf_khz"] == pytest.approx(HAND_CHORD["ugf_khz"], rel=CHORD_TOLERANCE_RELATIVE)


NO_MARGIN = [
    ("stb_no_gain.txt", r"\|T\| is 0.9989 .* below 1: the loop has no gain"),
    ("stb_dc_phase_outside.txt", r"phase of T is -90.100 deg .* positive feedback at DC"),
    ("stb_positive_feedback.txt", r"phase of T is 178.281 deg .* positive feedback at DC"),
    ("stb_ends_above_unity.txt", r"\|T\| is still 1.178 at the highest frequency 112202 Hz"),
    ("stb_ends_before_crossover.txt", r"never reaches -180 deg .*: gain margin undecided"),
    ("stb_two_poles.txt", r"never reaches -180 deg .*: gain margin undecided"),
]


@pytest.mark.parametrize("name, problem", NO_MARGIN)
def test_response_without_a_margin_is_refused(name, problem):
    loop = read_loop_gain(CASES / name)
    with pytest.raises(ResponseError, match=problem):
        figures(loop)


UNREADABLE = [
    ("stb_absent.txt", "cannot read: No such file"),
    ("stb_empty.txt", "empty file"),
    ("stb_binary.txt", "not a text file"),
    ("stb_garbled.txt", "line 1: missing column frequency, t_re, t_im$"),
    ("stb_no_header.txt", "line 1: no header line"),
    ("stb_missing_column.txt", "line 1: missing column t_im$"),
    ("stb_repeated_column.txt", "line 1: repeated column t_re$"),
    ("stb_short_row.txt", "line 5: 2 fields, the header has 3"),
    ("stb_long_row.txt", "line 5: 4 fields, the header has 3"),
    ("stb_nan.txt", "line 3: t_re: 'nan' is not a finite number"),
    ("stb_text_field.txt", "line 3: frequency: '1.12201845e\\+03Hz' is not a number"),
    ("stb_not_increasing.txt", "line 5: frequency 1258.93 Hz does not exceed the previous"),
    ("stb_zero_frequency.txt", "line 2: frequency 0 Hz is not positive"),
    ("stb_zero_row.txt", "line 6: T is zero"),
    ("stb_nine_rows.txt", "9 rows, at least 10 needed"),
]


@pytest.mark.parametrize("name, problem", UNREADABLE)
def test_unreadable_file_is_refused(name, problem):
    with pytest.raises(LoopGainFileError, match=problem):
        read_loop_gain(CASES / name)


def test_a_folder_is_refused(tmp_path):
    with pytest.raises(LoopGainFileError, match="cannot read"):
        read_loop_gain(tmp_path)


@pytest.mark.parametrize("name", [name for name, _ in UNREADABLE + NO_MARGIN])
def test_cli_fails_loudly(name, capsys):
    assert main([str(CASES / name)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("stb: ERROR ")


def test_cli_fails_without_file_or_signoff_dir(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def run_cli(*args: str, signoff_dir: Path | None = None) -> subprocess.CompletedProcess:
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if signoff_dir is not None:
        env["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, "-m", "intratherm.analysis.stb", *args],
                          cwd=REPO, env=env, capture_output=True, text=True, timeout=60)


def test_cli_reads_the_run_folder(tmp_path):
    shutil.copy(CASES / "stb_hand.txt", tmp_path / "loop_gain.txt")
    done = run_cli(signoff_dir=tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stderr == ""
    assert done.stdout.splitlines() == [
        "dc_gain_db = 12.0412",
        "ugf_khz = 123.182",
        "pm_deg = 27.2258",
        "gm_db = 6.04309",
        "phase_crossover_khz = 173.303",
    ]


def test_cli_exit_status_on_a_garbled_file():
    done = run_cli(str(CASES / "stb_garbled.txt"))
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr.startswith("stb: ERROR ")


def test_cli_exit_status_when_the_sweep_ends_too_soon():
    done = run_cli(str(CASES / "stb_ends_above_unity.txt"))
    assert done.returncode == 1
    assert done.stdout == ""
    assert "the sweep ends before unity gain" in done.stderr


def test_case_files_match_their_generator(tmp_path):
    done = subprocess.run([sys.executable, str(CASES / "make_stb_cases.py"), str(tmp_path)],
                          cwd=REPO, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    written = sorted(path.name for path in tmp_path.iterdir())
    assert written == sorted(path.name for path in CASES.glob("stb_*.txt"))
    for name in written:
        assert (tmp_path / name).read_bytes() == (CASES / name).read_bytes(), name
