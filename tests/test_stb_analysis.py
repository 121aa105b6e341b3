"""Tests of the loop-gain margins."""
from __future__ import annotations

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from intratherm.analysis.stb import (
    SETTLING_SPANS, Crossing, LoopGain, LoopGainFileError, ResponseError, check_operating_point,
    closed_loop_turns, figures, main, overshoot_pct, phase_crossovers, predicted_overshoot_pct,
    read_loop_gain, step_response, unity_crossings)

from tests.conftest import run_module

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
    "stb_bump_first_worse.txt": (54.8204, 129.3900, 71.1169),
    "stb_bump_last_worse.txt": (95.7140, 129.1168, 71.1645),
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


LEAD_MARGINS_DEG = {
    "stb_lead_worst.txt": (112.3816, 73.0507, 81.6587),
    "stb_lead_not_worst.txt": (112.3809, 73.0731, 63.5020),
}


@pytest.mark.parametrize("name, worst", [
    ("stb_lead_worst.txt", 1),
    ("stb_lead_not_worst.txt", 2),
])
def test_phase_lead_at_unity_gain_is_measured_from_plus_180_deg(name, worst):
    loop = read_loop_gain(CASES / name)
    crossings = unity_crossings(loop)
    assert crossings[1].phase_deg == pytest.approx(106.95, abs=0.2)
    margins = [crossing.phase_margin_deg for crossing in crossings]
    assert margins == pytest.approx(LEAD_MARGINS_DEG[name], abs=0.2)
    assert max(margins) < 180.0
    assert figures(loop)["pm_deg"] == margins[worst]


@pytest.mark.parametrize("phase_deg, margin_deg", [
    (-120.0, 60.0), (120.0, 60.0), (-200.0, -20.0), (200.0, -20.0), (0.0, 180.0)])
def test_phase_margin_is_the_distance_to_the_nearer_half_turn(phase_deg, margin_deg):
    assert Crossing(1e3, 0.0, phase_deg).phase_margin_deg == margin_deg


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


# Step overshoot of T/(1+T) worked by hand, with the prediction's allowance
# The lines drawn between rows 0.05 decade apart flatten the resonance of H, so the prediction
# reads 0.08, 0.13 and 0.37 pp low on these files.
OVERSHOOT_EXACT = {
    "stb_second_order_ringing.txt": (60.172279, 0.2),
    "stb_second_order_damped.txt": (16.303353, 0.2),
    "stb_hand.txt": (54.267530, 0.5),
}
SECOND_ORDER_GAIN = {"stb_second_order_ringing.txt": 1000.0, "stb_second_order_damped.txt": 3.0}


def response_of(name):
    loop = read_loop_gain(CASES / name)
    ugf_hz = unity_crossings(loop)[0].frequency_hz
    return step_response(loop, SETTLING_SPANS / (2 * math.pi * ugf_hz))


@pytest.mark.parametrize("name", list(OVERSHOOT_EXACT))
def test_predicted_overshoot_matches_the_exact_step(name):
    value, tolerance = OVERSHOOT_EXACT[name]
    found = predicted_overshoot_pct(read_loop_gain(CASES / name))
    assert found == pytest.approx(value, abs=tolerance)


@pytest.mark.parametrize("name", list(SECOND_ORDER_GAIN))
def test_final_value_is_the_closed_loop_gain_at_dc(name):
    gain = SECOND_ORDER_GAIN[name]
    _, _, final = response_of(name)
    assert final == pytest.approx(gain / (1 + gain), abs=1e-8)


def doubled(response, final):
    return overshoot_pct(2 * response, final)


def halved(response, final):
    return overshoot_pct(response / 2, final)


def final_of_one(response, final):
    return overshoot_pct(response, 1.0)


def inverted(response, final):
    return overshoot_pct(-response, final)


@pytest.mark.parametrize("name", list(SECOND_ORDER_GAIN))
@pytest.mark.parametrize("slip", [doubled, halved, final_of_one, inverted])
def test_each_slip_misses_the_exact_step(slip, name):
    """A final value of 1 moves the ringing case by 0.24 pp, every other slip by more than 10 pp."""
    value, tolerance = OVERSHOOT_EXACT[name]
    _, response, final = response_of(name)
    assert slip(response, final) != pytest.approx(value, abs=tolerance)


def test_overdamped_loop_prints_no_overshoot(capsys):
    """Three real closed-loop poles: the step rises without overshoot."""
    _, response, final = response_of("stb_overdamped.txt")
    assert 0 < 100 * (response.max() - final) / final < 0.01, "the case no longer tests the floor"
    assert main([str(CASES / "stb_overdamped.txt")]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "predicted_overshoot_pct = 0"


@pytest.mark.parametrize("response", [[0.0, 1.2, 0.9, 1.1, 1.0], [0.0, 1.1, 0.9, 1.2, 1.0]])
def test_overshoot_is_the_greatest_peak_in_either_order(response):
    assert overshoot_pct(np.array(response), 1.0) == pytest.approx(20.0, rel=1e-12)


@pytest.mark.parametrize("peak, found", [
    (0.75 * (1 + 1.01e-4), 0.0101),
    (0.75 * (1 + 0.99e-4), 0.0),
    (0.75 * 0.99, 0.0),
])
def test_overshoot_either_side_of_the_resolution(peak, found):
    overshoot = overshoot_pct(np.array([0.0, peak, 0.75]), 0.75)
    assert overshoot == pytest.approx(found, abs=1e-9)
    assert math.copysign(1.0, overshoot) == 1.0
    assert f"{overshoot:.6g}" == f"{found:.6g}"


@pytest.mark.parametrize("final", [0.0, -0.75])
def test_overshoot_of_a_final_value_that_is_not_positive_is_refused(final):
    with pytest.raises(ResponseError, match="is not positive"):
        overshoot_pct(np.array([0.0, 0.8, 0.75]), final)


def test_barely_stable_loop_is_predicted():
    """PM = +1 deg: the rows miss the sharp resonance of H, so the prediction reads 4.2 pp high."""
    loop = read_loop_gain(CASES / "stb_barely_stable.txt")
    assert closed_loop_turns(loop) == 0
    assert predicted_overshoot_pct(loop) == pytest.approx(85.019981, abs=5.0)


UNSTABLE = ["stb_barely_unstable.txt", "stb_wrapped.txt", "stb_dc_phase_inside.txt"]


@pytest.mark.parametrize("name", UNSTABLE)
def test_unstable_closed_loop_is_refused(name):
    loop = read_loop_gain(CASES / name)
    assert closed_loop_turns(loop) == -1
    with pytest.raises(ResponseError, match="turns 1 time about the origin .* unstable"):
        predicted_overshoot_pct(loop)


def test_loop_gain_of_minus_one_is_refused():
    loop = read_loop_gain(CASES / "stb_hand.txt")
    t = loop.t.copy()
    t[104] = -1.0
    with pytest.raises(ResponseError, match="T is -1 at 158489 Hz: .* on the imaginary axis"):
        predicted_overshoot_pct(LoopGain(frequency_hz=loop.frequency_hz, t=t))


def hand_rows_ending_at(level_db):
    """The hand case up to 708 kHz, its last row scaled to level_db."""
    loop = read_loop_gain(CASES / "stb_hand.txt")
    t = loop.t[:118].copy()
    t[-1] *= 10 ** ((level_db - loop.magnitude_db[117]) / 20)
    return LoopGain(frequency_hz=loop.frequency_hz[:118], t=t)


def test_sweep_ending_just_below_minus_40_db_is_predicted():
    """Stopping at -40 dB moves the hand case's prediction by 0.02 pp."""
    found = predicted_overshoot_pct(hand_rows_ending_at(-40.01))
    assert found == pytest.approx(predicted_overshoot_pct(read_loop_gain(CASES / "stb_hand.txt")),
                                  abs=0.05)


def test_sweep_ending_just_above_minus_40_db_is_refused():
    with pytest.raises(ResponseError, match=r"\|T\| is still -39.99 dB .* ends too soon"):
        predicted_overshoot_pct(hand_rows_ending_at(-39.99))


# Readable files that the command line refuses, for their margins or their step
CLI_REFUSED = ["stb_second_order_ringing.txt", "stb_second_order_damped.txt"]


@pytest.mark.parametrize("name", UNSTABLE)
def test_cli_prints_the_margins_of_an_unstable_loop(name, capsys):
    assert main([str(CASES / name)]) == 0
    captured = capsys.readouterr()
    printed = dict(line.split(" = ") for line in captured.out.splitlines())
    assert float(printed["pm_deg"]) < 0
    assert "predicted_overshoot_pct" not in printed
    assert captured.err.startswith("stb: note: no overshoot predicted")


@pytest.mark.parametrize("name", [name for name, _ in UNREADABLE + NO_MARGIN] + CLI_REFUSED)
def test_cli_fails_loudly(name, capsys):
    assert main([str(CASES / name)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("stb: ERROR ")


def test_cli_fails_without_file_or_signoff_dir(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def run_cli(*args: str, signoff_dir: Path | None = None):
    return run_module("intratherm.analysis.stb", *args, signoff_dir=signoff_dir)


RUNNING_POINT = ("analysis offset_mv headroom_v\nop -0.412 0.8731\nac_voltage -0.412 0.8731\n"
                 "ac_current -0.412 0.8731\ntran -0.411 0.8731\n")


def test_cli_reads_the_run_folder(tmp_path):
    shutil.copy(CASES / "stb_hand.txt", tmp_path / "loop_gain.txt")
    (tmp_path / "operating_point.txt").write_text(RUNNING_POINT)
    done = run_cli(signoff_dir=tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stderr == ""
    assert done.stdout.splitlines() == [
        "dc_gain_db = 12.0412",
        "ugf_khz = 123.182",
        "pm_deg = 27.2258",
        "gm_db = 6.04309",
        "phase_crossover_khz = 173.303",
        "predicted_overshoot_pct = 53.8969",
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


# Operating point of the bench, either side of each limit
@pytest.mark.parametrize("text, accepted", [
    ("offset_mv headroom_v\n4.999 0.8\n", True),
    ("offset_mv headroom_v\n5.001 0.8\n", False),
    ("offset_mv headroom_v\n-4.999 0.8\n", True),
    ("offset_mv headroom_v\n-5.001 0.8\n", False),
    ("offset_mv headroom_v\n0.5 0.301\n", True),
    ("offset_mv headroom_v\n0.5 0.299\n", False),
    ("headroom_v offset_mv\n0.299 0.5\n", False),
    ("headroom_v offset_mv\n0.8 -5.001\n", False),
])
def test_operating_point_either_side_of_its_limits(tmp_path, text, accepted):
    path = tmp_path / "operating_point.txt"
    path.write_text(text)
    if accepted:
        check_operating_point(path)
    else:
        with pytest.raises(LoopGainFileError, match="not the running loop"):
            check_operating_point(path)


# Every analysis solves its own point, so a bad one anywhere in the file is refused
@pytest.mark.parametrize("rows, bad_line", [
    (("op -0.5 0.9", "ac_voltage -0.5 0.9", "ac_current 12.1 0.2", "tran -0.5 0.9"), 4),
    (("op 12.1 0.2", "ac_voltage -0.5 0.9", "ac_current -0.5 0.9", "tran -0.5 0.9"), 2),
    (("op -0.5 0.9", "ac_voltage -0.5 0.9", "ac_current -0.5 0.9", "tran -0.5 0.29"), 5),
])
def test_every_analysis_point_is_checked_first_or_last(tmp_path, rows, bad_line):
    path = tmp_path / "operating_point.txt"
    path.write_text("analysis offset_mv headroom_v\n" + "\n".join(rows) + "\n")
    with pytest.raises(LoopGainFileError, match=f"line {bad_line}: .*not the running loop"):
        check_operating_point(path)


def test_every_analysis_point_is_returned(tmp_path):
    path = tmp_path / "operating_point.txt"
    path.write_text(RUNNING_POINT)
    assert check_operating_point(path) == [(-0.412, 0.8731)] * 3 + [(-0.411, 0.8731)]


@pytest.mark.parametrize("text, problem", [
    ("", "empty file"),
    ("offset_mv headroom_v\n", "header only"),
    ("offset_mv\n0.1\n", "missing column headroom_v"),
    ("offset_mv headroom_v\n0.1 nan\n", "not a finite number"),
    ("offset_mv headroom_v\n0.1mV 0.8\n", "not a number"),
    ("op failed to converge\n", "missing column"),
])
def test_operating_point_refuses_a_garbled_file(tmp_path, text, problem):
    path = tmp_path / "operating_point.txt"
    path.write_text(text)
    with pytest.raises(LoopGainFileError, match=problem):
        check_operating_point(path)


def test_cli_fails_when_the_run_folder_has_no_operating_point(tmp_path):
    shutil.copy(CASES / "stb_hand.txt", tmp_path / "loop_gain.txt")
    done = run_cli(signoff_dir=tmp_path)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "operating_point.txt: cannot read" in done.stderr


def test_cli_fails_when_the_operating_point_is_not_the_running_loop(tmp_path):
    shutil.copy(CASES / "stb_hand.txt", tmp_path / "loop_gain.txt")
    (tmp_path / "operating_point.txt").write_text("offset_mv headroom_v\n0.2 0.12\n")
    done = run_cli(signoff_dir=tmp_path)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "less than 0.3 V: not the running loop" in done.stderr


def test_cli_checks_an_operating_point_given_with_a_file(tmp_path):
    path = tmp_path / "operating_point.txt"
    path.write_text("offset_mv headroom_v\n6.0 0.8\n")
    done = run_cli(str(CASES / "stb_hand.txt"), "--operating-point", str(path))
    assert done.returncode == 1
    assert "more than 5 mV" in done.stderr
