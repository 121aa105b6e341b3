"""Tests of the op-amp bench's worst figures."""
from __future__ import annotations

import pytest

from intratherm.analysis.opamp_dc import CommonModeFileError, figures, main, read_common_modes

from tests.conftest import run_module

HEADER = "cm_mv offset_uv gain_db tail_margin_mv pair_a_margin_mv pair_b_margin_mv\n"

# Five common modes with a different worst in each column
HAND = HEADER + (
    "450 -790.5 48.70 670.8 87.8 91.2\n"
    "550 -1430.0 46.20 660.1 150.3 149.9\n"
    "650 -2210.0 44.00 650.0 250.0 260.0\n"
    "750 -1200.0 45.10 640.2 330.0 320.0\n"
    "860 -810.0 47.30 617.2 428.6 430.0\n")


def write(tmp_path, text, name="common_mode.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_hand_table(tmp_path):
    found = figures(read_common_modes(write(tmp_path, HAND)))
    print(found)
    assert found["offset_worst_uv"] == -2210.0
    assert found["offset_worst_cm_mv"] == 650.0
    assert found["gain_least_db"] == 44.0
    assert found["gain_least_cm_mv"] == 650.0
    assert found["tail_margin_least_mv"] == 617.2
    assert found["tail_margin_least_cm_mv"] == 860.0
    assert found["pair_margin_least_mv"] == 87.8
    assert found["pair_margin_least_cm_mv"] == 450.0
    assert [found[f"pair_margin_{level}_mv"] for level in (450, 550, 650, 750, 860)] == [
        87.8, 149.9, 250.0, 320.0, 428.6]


@pytest.mark.parametrize("offsets, worst", [
    ((-300.0, 500.0), 500.0),
    ((500.0, -300.0), 500.0),
    ((300.0, -500.0), -500.0),
    ((-500.0, 300.0), -500.0),
])
def test_offset_worst_keeps_the_sign_of_the_larger_magnitude(tmp_path, offsets, worst):
    rows = "".join(f"{450 + 100 * i} {offset} 45 600 100 100\n" for i, offset in enumerate(offsets))
    assert figures(read_common_modes(write(tmp_path, HEADER + rows)))["offset_worst_uv"] == worst


LEAST = {"gain_db": ("gain_least_db", "gain_least_cm_mv"),
         "tail_margin_mv": ("tail_margin_least_mv", "tail_margin_least_cm_mv")}


@pytest.mark.parametrize("column", list(LEAST))
@pytest.mark.parametrize("values, least", [((45.5, 44.5), 44.5), ((44.5, 45.5), 44.5)])
def test_least_in_both_orders(tmp_path, column, values, least):
    rows = []
    for i, value in enumerate(values):
        fields = {"cm_mv": 450 + 100 * i, "offset_uv": 0, "gain_db": 45, "tail_margin_mv": 600,
                  "pair_a_margin_mv": 100, "pair_b_margin_mv": 100, column: value}
        rows.append(" ".join(str(fields[name]) for name in HEADER.split()))
    found = figures(read_common_modes(write(tmp_path, HEADER + "\n".join(rows) + "\n")))
    figure, where = LEAST[column]
    assert found[figure] == least
    assert found[where] == 450 + 100 * values.index(least)


@pytest.mark.parametrize("a, b", [(90.0, 95.0), (95.0, 90.0)])
def test_pair_margin_is_the_lesser_side_in_both_orders(tmp_path, a, b):
    found = figures(read_common_modes(write(tmp_path, HEADER + f"450 0 45 600 {a} {b}\n")))
    assert found["pair_margin_450_mv"] == 90.0
    assert found["pair_margin_least_mv"] == 90.0


@pytest.mark.parametrize("text, problem", [
    ("", "empty file"),
    (HEADER, "header only"),
    ("op failed\n", "missing column"),
    (HEADER.replace("gain_db ", ""), "missing column gain_db"),
    (HEADER + "450 -100 45 600 100\n", "5 fields"),
    (HEADER + "450 -100 nan 600 100 100\n", "not a finite number"),
    (HEADER + "450 -100uV 45 600 100 100\n", "not a number"),
    (HEADER + "550 -100 45 600 100 100\n450 -100 45 600 100 100\n", "does not exceed"),
])
def test_garbled_file_is_refused(tmp_path, text, problem):
    with pytest.raises(CommonModeFileError, match=problem):
        read_common_modes(write(tmp_path, text))


def test_cli_reads_the_run_folder(tmp_path):
    write(tmp_path, HAND)
    done = run_module("intratherm.analysis.opamp_dc", signoff_dir=tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["offset_worst_uv"]) == -2210.0
    assert float(printed["pair_margin_least_mv"]) == 87.8


def test_cli_fails_on_a_missing_file(tmp_path, capsys):
    assert main([str(tmp_path / "common_mode.txt")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("opamp_dc: ERROR ")
