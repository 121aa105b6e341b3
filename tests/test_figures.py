"""Datasheet plots and tables."""
from __future__ import annotations

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from intratherm.figures import (
    FiguresError, dem_table, main, plot_samples, plot_sweeps, quoted_values, read_dem_corners,
    read_dem_log, read_samples, read_sweeps, read_values, spec_table, spread, summarize,
    sweep_table)

# Expected values are worked by hand in cases/README.md
from tests.conftest import ROOT

CASES = Path(__file__).resolve().parent / "cases"
RUN = CASES / "figures_run"
SPOILT = CASES / "figures_spoilt"
CORNERS = ("tt", "ss")
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"

HAND_STATES_MV = [41.0, 41.5, 42.0, 42.5, 43.0, 45.0]
HAND_AVERAGE_MV = 42.5
HAND_VBE_MEAN_MV = 3856.0 / 6
SAMPLES_MV = [42.0, 42.1, 42.5]
SAMPLES_MEAN_MV = 42.2
SAMPLES_SIGMA_OVER_MEAN = 0.0062695528698


@pytest.fixture
def run_copy(tmp_path):
    """A copy of the tiny run folder that a test may spoil."""
    return Path(shutil.copytree(RUN, tmp_path / "run"))


def run_main(capsys, *args):
    status = main([str(arg) for arg in args])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


# DEM logs

def test_dem_average_of_six_known_states():
    run = read_dem_log(RUN / "spec/dem/tt_temp_27/run.log")
    assert run.dvbe_mv.tolist() == HAND_STATES_MV
    assert run.average_mv == HAND_AVERAGE_MV
    assert float(run.dvbe_mv.mean()) == pytest.approx(HAND_AVERAGE_MV, rel=1e-12)
    assert float(run.vbe_mv.mean()) == pytest.approx(HAND_VBE_MEAN_MV, rel=1e-12)


def test_dem_table_of_the_hand_case():
    table = dem_table(read_dem_corners(RUN, CORNERS)).splitlines()
    assert table[0] == ("| DEM state | ΔVBE, tt (mV) | VBE, tt (mV) | ΔVBE, ss (mV) | VBE, ss (mV) |")
    assert table[2] == "| 0 | 41.000 | 640.000 | 42.600 | 650.100 |"
    assert table[7] == "| 5 | 45.000 | 646.000 | 42.600 | 650.100 |"
    assert table[8] == "| DEM average | 42.500 | 642.667 | 42.600 | 650.100 |"


DEM_LOG_FAULTS = [
    ("dem_garbled.log", r"line \d+: dvbe_3_mv: '4x.5' is not a number"),
    ("dem_nan.log", r"line \d+: vbe_2_mv: 'nan' is not a finite number"),
    ("dem_empty_value.log", r"line \d+: dvbe_mv: '' is not a number"),
    ("dem_unparsed.log", r"line \d+: unparsed line 'dvbe_4_mv: 43'"),
    ("dem_missing_state.log", r"missing dvbe_5_mv, vbe_5_mv$"),
    ("dem_seventh_state.log", r"dvbe_6_mv names a state beyond the 6 DEM states"),
    ("dem_repeated.log", r"dvbe_2_mv is printed twice"),
    ("dem_average_twice.log", r"dvbe_mv = 85 but the six states average 42.5 mV"),
    ("dem_average_outside.log", r"dvbe_mv = 42.5011 but the six states average 42.5 mV"),
    ("dem_absent.log", r"dem_absent.log: missing"),
]


@pytest.mark.parametrize("name, problem", DEM_LOG_FAULTS, ids=[name for name, _ in DEM_LOG_FAULTS])
def test_a_spoilt_dem_log_is_refused(name, problem):
    with pytest.raises(FiguresError, match=problem):
        read_dem_log(SPOILT / name)


def test_the_bench_average_just_inside_the_rounding_is_read():
    assert read_dem_log(SPOILT / "dem_average_inside.log").average_mv == 42.5009


# Monte Carlo samples

def test_sigma_over_mean_of_three_known_samples():
    samples = read_samples(RUN, expected=3)
    assert samples.tolist() == SAMPLES_MV
    mean, relative_sigma = spread(samples)
    assert mean == pytest.approx(SAMPLES_MEAN_MV, rel=1e-12)
    assert relative_sigma == pytest.approx(SAMPLES_SIGMA_OVER_MEAN, rel=1e-9)


def test_one_sample_has_no_sigma():
    with pytest.raises(FiguresError, match="1 samples, at least 2"):
        spread(np.array([42.0]))


@pytest.mark.parametrize("expected, problem", [
    (4, r"3 samples in .*, 4 expected, missing 4$"),
    (2, r"3 samples in .*, 2 expected, unexpected 3$"),
], ids=["one_short", "one_over"])
def test_a_sample_count_either_side_of_the_expected_one_is_refused(expected, problem):
    with pytest.raises(FiguresError, match=problem):
        read_samples(RUN, expected=expected)


def test_a_missing_sample_is_refused(run_copy):
    shutil.rmtree(run_copy / "spec/dem/tt_temp_27_sample_2")
    with pytest.raises(FiguresError, match="2 samples in .*, 3 expected, missing 2$"):
        read_samples(run_copy, expected=3)


def test_a_sample_without_its_log_is_refused(run_copy):
    (run_copy / "spec/dem/tt_temp_27_sample_3/run.log").unlink()
    with pytest.raises(FiguresError, match="tt_temp_27_sample_3/run.log: missing"):
        read_samples(run_copy, expected=3)


def test_an_unparsed_sample_folder_is_refused(run_copy):
    shutil.copytree(run_copy / "spec/dem/tt_temp_27_sample_3", run_copy / "spec/dem/tt_temp_27_sample_3b")
    with pytest.raises(FiguresError, match="sample_3b: unparsed sample folder name"):
        read_samples(run_copy, expected=3)


def test_the_command_expects_40_samples_by_default(capsys, tmp_path):
    status, out, err = run_main(capsys, RUN, tmp_path, "--corners", "tt,ss")
    assert status == 1
    assert out == ""
    assert "3 samples in" in err and "40 expected, missing 4, 5," in err


# Sweeps

# 200 uV/K and 201 uV/K times T_K, and 1.2 V or 1.21 V less 2 mV/K times T_K
SWEEP_HAND_MV = {
    "tt": {"vbe_m40_mv": 733.7, "vbe_27_mv": 599.7, "vbe_125_mv": 403.7,
           "dvbe_m40_mv": 46.63, "dvbe_27_mv": 60.03, "dvbe_125_mv": 79.63},
    "ss": {"vbe_m40_mv": 743.7, "vbe_27_mv": 609.7, "vbe_125_mv": 413.7,
           "dvbe_m40_mv": 46.86315, "dvbe_27_mv": 60.33015, "dvbe_125_mv": 80.02815},
}


@pytest.mark.parametrize("corner", CORNERS)
def test_sweep_values_are_dem_averages(corner):
    sweep = read_sweeps(RUN, (corner,))[corner]
    found = quoted_values(sweep, corner)
    for name, value in SWEEP_HAND_MV[corner].items():
        assert found[name] == pytest.approx(value, rel=1e-9), name


def test_sweep_table_of_the_hand_case():
    table = sweep_table(read_sweeps(RUN, CORNERS)).splitlines()
    assert table[2] == "| tt | 733.700 | 599.700 | 403.700 | 46.630 | 60.030 | 79.630 |"
    assert table[3] == "| ss | 743.700 | 609.700 | 413.700 | 46.863 | 60.330 | 80.028 |"


def test_a_missing_sweep_is_refused(run_copy):
    (run_copy / "spec/sweep/ss/dvbe_sweep.txt").unlink()
    with pytest.raises(FiguresError, match="ss/dvbe_sweep.txt: cannot read"):
        read_sweeps(run_copy, CORNERS)


def test_a_garbled_sweep_is_refused(run_copy):
    shutil.copy(CASES / "sweep_nan.txt", run_copy / "spec/sweep/ss/dvbe_sweep.txt")
    with pytest.raises(FiguresError, match="line 3: dvbe_2_v: 'nan' is not a finite number"):
        read_sweeps(run_copy, CORNERS)


# Specification values

def summaries_by_row(entries):
    return {summary.row: summary for summary in summarize(entries)}


@pytest.mark.parametrize("order", [1, -1], ids=["file_order", "reversed"])
def test_least_and_greatest_in_both_orders(order):
    rows = summaries_by_row(read_values(RUN / "spec/values.csv")[::order])
    expected = {
        "supply_current": ((3.0, "ss temp=-40 vdd=1.8"), 5.0, (9.0, "ff temp=125 vdd=1.8")),
        "phase_margin": ((70.5, "ss temp=-40"), 80.0, (90.25, "ff temp=125")),
        "gain_margin": ((19.0, "ss temp=-40"), 25.0, (30.0, "ff temp=125")),
        "dvbe_linearity": ((0.12, "tt"), 0.12, (0.15, "ss")),
        "unit_current": ((0.41, "tt temp=27 vdd=1.62"), 0.42, (0.43, "tt temp=27 vdd=1.98")),
    }
    for row, (least, nominal, greatest) in expected.items():
        summary = rows[row]
        assert (summary.least.value, summary.least.where) == least, row
        assert summary.nominal.value == nominal, row
        assert (summary.greatest.value, summary.greatest.where) == greatest, row


def test_rows_without_a_nominal_value():
    rows = summaries_by_row(read_values(RUN / "spec/values.csv"))
    assert rows["startup_fast_ramp"].nominal is None
    assert rows["area"].nominal is None
    assert rows["area"].least.value == rows["area"].greatest.value == 18684.6


def test_spec_table_of_the_case():
    table = spec_table(summarize(read_values(RUN / "spec/values.csv"))).splitlines()
    assert table[0] == "| row | least | at | nominal | greatest | at | unit |"
    assert "| supply_current | 3 | ss temp=-40 vdd=1.8 | 5 | 9 | ff temp=125 vdd=1.8 | µA |" in table
    assert "| startup_fast_ramp | 0.33 | tt temp=-40 | — | 0.57 | tt temp=125 | µA |" in table
    assert ("| dvbe_spread | 0.00626955 | tt temp=27, sigma/mean of 3 samples | 0.00626955 "
            "| 0.00626955 | tt temp=27, sigma/mean of 3 samples |  |") in table
    assert len(table) == 2 + 8


VALUE_FAULTS = [
    ("values_garbled.csv", r"line 2: supply_current: '5.0x' is not a number"),
    ("values_nan.csv", r"line 2: supply_current: 'nan' is not a finite number"),
    ("values_empty_value.csv", r"line 2: supply_current: '' is not a number"),
    ("values_short_row.csv", r"line 2: 4 fields, the header has 5"),
    ("values_unparsed_condition.csv", r"line 2: unparsed condition 'temp27'"),
    ("values_unparsed_where.csv", r"line 2: unparsed where field 'typical temp=27'"),
    ("values_bad_header.csv", r"line 1: header"),
    ("values_header_only.csv", r"no values"),
    ("values_absent.csv", r"values_absent.csv: missing"),
]


@pytest.mark.parametrize("name, problem", VALUE_FAULTS, ids=[name for name, _ in VALUE_FAULTS])
def test_a_spoilt_values_file_is_refused(name, problem):
    with pytest.raises(FiguresError, match=problem):
        read_values(SPOILT / name)


@pytest.mark.parametrize("name, problem", [
    ("values_mixed_units.csv", "row supply_current mixes units 'mA', 'uA'"),
    ("values_mixed_netlists.csv", "row supply_current mixes netlists 'layout', 'schematic'"),
    ("values_two_nominal.csv", "row supply_current has 2 nominal values"),
], ids=["mixed_units", "mixed_netlists", "two_nominal"])
def test_an_ambiguous_row_is_refused(name, problem):
    with pytest.raises(FiguresError, match=problem):
        summarize(read_values(SPOILT / name))


# Plots

def assert_png(path: Path):
    assert path.read_bytes()[:8] == PNG_SIGNATURE
    assert path.stat().st_size > 10_000


def test_plot_of_the_sweeps(tmp_path):
    plot_sweeps(read_sweeps(RUN, CORNERS), tmp_path / "vbe_dvbe.png")
    assert_png(tmp_path / "vbe_dvbe.png")


def test_histogram_of_the_samples(tmp_path):
    plot_samples(read_samples(RUN, expected=3), tmp_path / "dvbe_mc.png")
    assert_png(tmp_path / "dvbe_mc.png")


NO_MATPLOTLIB = """
import sys
sys.modules["matplotlib"] = None
from pathlib import Path
from intratherm import figures
run = Path(sys.argv[1])
print(figures.spec_table(figures.summarize(figures.read_values(run / "spec/values.csv"))))
try:
    figures.plot_samples(figures.read_samples(run, expected=3), Path(sys.argv[2]))
except figures.FiguresError as error:
    print(error)
"""


def test_tables_need_no_matplotlib_and_plots_say_so(tmp_path):
    done = subprocess.run([sys.executable, "-c", NO_MATPLOTLIB, str(RUN), str(tmp_path / "mc.png")],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert "| supply_current | 3 |" in done.stdout
    assert done.stdout.rstrip().endswith("matplotlib is not installed, install the plot extra "
                                         "(pip install -e '.[plot]')")
    assert not (tmp_path / "mc.png").exists()


# Command line

def test_command_on_the_case_run(tmp_path):
    done = subprocess.run([sys.executable, "-m", "intratherm.figures", str(RUN), str(tmp_path),
                           "--corners", "tt,ss", "--samples", "3"],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    tables = done.stdout.strip().split("\n\n")
    assert [table.splitlines()[0].split(" | ")[0] for table in tables] == \
        ["| corner", "| DEM state", "| row"]
    assert "figures: wrote" in done.stderr
    assert_png(tmp_path / "vbe_dvbe.png")
    assert_png(tmp_path / "dvbe_mc.png")


@pytest.mark.parametrize("spoil, problem", [
    (lambda run: shutil.rmtree(run), "run folder missing"),
    (lambda run: (run / "spec/values.csv").unlink(), "values.csv: missing"),
    (lambda run: (run / "spec/dem/ss_temp_27/run.log").unlink(), "ss_temp_27/run.log: missing"),
    (lambda run: shutil.copy(SPOILT / "dem_garbled.log", run / "spec/dem/tt_temp_27/run.log"),
     "'4x.5' is not a number"),
    (lambda run: shutil.copy(SPOILT / "values_garbled.csv", run / "spec/values.csv"),
     "'5.0x' is not a number"),
], ids=["no_run_folder", "no_values", "no_dem_log", "garbled_dem_log", "garbled_values"])
def test_command_fails_loudly(run_copy, tmp_path, capsys, spoil, problem):
    out_folder = tmp_path / "out"
    out_folder.mkdir()
    spoil(run_copy)
    status, out, err = run_main(capsys, run_copy, out_folder, "--corners", "tt,ss", "--samples", "3")
    assert status == 1
    assert out == ""
    assert err.splitlines()[-1].startswith("figures: ERROR ")
    assert problem in err
    assert list(out_folder.iterdir()) == []


def test_command_fails_without_its_output_folder(capsys, tmp_path):
    status, out, err = run_main(capsys, RUN, tmp_path / "absent", "--samples", "3")
    assert status == 1
    assert "output folder missing" in err
