"""Datasheet plots and tables."""
from __future__ import annotations

import hashlib
import json
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from intratherm.analysis.sweep import read_sweep
from intratherm.figures import (
    DemRun, FiguresError, RunOrigin, caption, changed_inputs, commit_label, dem_table,
    departure_summary, departure_table, greatest_and_median, largest_departures, main,
    plot_residuals, plot_samples, plot_sweeps, quoted_values, read_dem_corners, read_dem_log,
    read_report_inputs, read_sample_runs, read_samples, read_sweeps, read_values,
    residual_corners, residuals_uv, run_origin, spec_table, spread, summarize, sweep_table)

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
CAPTION = "make figures on the run in tests/cases/figures_run, commit c69651c"


@pytest.fixture
def run_copy(tmp_path):
    """A copy of the tiny run folder that a test may spoil."""
    return Path(shutil.copytree(RUN, tmp_path / "run"))


def run_main(capsys, *args):
    status = main([str(arg) for arg in args] + ["--commit", "c69651c"])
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


# Residuals of the DEM-averaged dVBE

@pytest.mark.parametrize("corner", CORNERS)
def test_straight_sweeps_leave_no_residual(corner):
    residuals = residuals_uv(read_sweeps(RUN, (corner,))[corner])
    print(f"{corner}: largest residual {abs(residuals).max():.2e} uV")
    assert residuals == pytest.approx(np.zeros(3), abs=1e-4)


def test_residual_of_the_hand_dip():
    sweep = read_sweep(CASES / "sweep_hand_dip.txt")
    residuals = dict(zip(sweep.temp_c.tolist(), residuals_uv(sweep)))
    assert residuals[25.0] == pytest.approx(-974.377867655, rel=1e-8)
    assert residuals[125.0] == pytest.approx(0.085937053 * 398.15, rel=1e-6)


def test_residual_plot_takes_every_swept_corner(run_copy):
    assert residual_corners(RUN, ("tt",)) == ("tt", "ss")
    assert residual_corners(RUN, ("ss", "tt")) == ("ss", "tt")
    shutil.copytree(run_copy / "spec/sweep/tt", run_copy / "spec/sweep/ff_res_high")
    assert residual_corners(run_copy, CORNERS) == ("tt", "ss", "ff_res_high")


# DEM states of the mismatch samples

HAND_DEPARTURES = [(1, 0, 0.4), (2, 1, 0.5), (3, 5, 0.6)]


def as_tuples(departures):
    return [(departure.sample, departure.state, pytest.approx(departure.mv, abs=1e-9))
            for departure in departures]


@pytest.mark.parametrize("order", [1, -1], ids=["greatest_last", "greatest_first"])
def test_greatest_state_departure_in_both_orders(order):
    runs = dict(list(read_sample_runs(RUN, expected=3).items())[::order])
    departures = largest_departures(runs)
    assert as_tuples(departures) == HAND_DEPARTURES[::order]
    greatest, median = greatest_and_median(departures)
    print(f"greatest {greatest.mv:.4f} mV, sample {greatest.sample}, state {greatest.state}; "
          f"median {median:.4f} mV")
    assert (greatest.sample, greatest.state) == (3, 5)
    assert greatest.mv == pytest.approx(0.6, abs=1e-9)
    assert median == pytest.approx(0.5, abs=1e-9)


def test_equal_departures_name_the_first_state_and_sample():
    states = np.array([41.8, 42.2, 42.0, 42.0, 42.0, 42.0])
    run = DemRun(dvbe_mv=states, vbe_mv=np.full(6, 640.0), average_mv=42.0)
    departures = largest_departures({7: run, 4: run})
    assert [(departure.sample, departure.state) for departure in departures] == [(7, 0), (4, 0)]
    assert greatest_and_median(departures)[0].sample == 4


def test_departure_tables_of_the_hand_case():
    runs = read_sample_runs(RUN, expected=3)
    departures = largest_departures(runs)
    table = departure_table(departures, runs).splitlines()
    assert table[0] == "| sample | DEM average (mV) | furthest state | its distance from the average (mV) |"
    assert table[2:] == ["| 1 | 42.0000 | 0 | 0.4000 |", "| 2 | 42.1000 | 1 | 0.5000 |",
                         "| 3 | 42.5000 | 5 | 0.6000 |"]
    summary = departure_summary(departures).splitlines()
    assert summary[0] == "| over the samples | distance of the furthest state (mV) | sample | state |"
    assert summary[2] == "| greatest | 0.6000 | 3 | 5 |"
    assert summary[3] == "| median of the 3 samples' largest | 0.5000 |  |  |"


def test_no_sample_gives_no_departure():
    with pytest.raises(FiguresError, match="no mismatch sample"):
        greatest_and_median([])


def test_a_garbled_sample_is_refused(run_copy):
    shutil.copy(SPOILT / "dem_garbled.log", run_copy / "spec/dem/tt_temp_27_sample_2/run.log")
    with pytest.raises(FiguresError, match=r"sample_2/run.log: line \d+: dvbe_3_mv: '4x.5'"):
        read_sample_runs(run_copy, expected=3)


def test_a_sample_missing_from_the_departures_is_refused(run_copy):
    shutil.rmtree(run_copy / "spec/dem/tt_temp_27_sample_3")
    with pytest.raises(FiguresError, match="2 samples in .*, 3 expected, missing 3$"):
        read_sample_runs(run_copy, expected=3)


# Captions

@pytest.mark.parametrize("porcelain, expected", [
    ("", "c69651c"),
    ("?? notes.txt\n?? build/\n", "c69651c"),
    (" M intratherm/figures.py\n", "c69651c + local changes"),
    ("M  README.md\n?? notes.txt\n", "c69651c + local changes"),
    (" D intratherm/render.py\n", "c69651c + local changes"),
    (" M doc/floorplan.png\n M doc/vbe_dvbe.png\n", "c69651c"),
    (" M doc/floorplan.png\n M benches/stb.sp\n", "c69651c + local changes"),
    (" M benches/stb.sp\n M doc/floorplan.png\n", "c69651c + local changes"),
], ids=["clean", "untracked_only", "modified", "staged", "deleted", "pictures_only",
        "picture_first", "picture_last"])
def test_commit_label_marks_tracked_changes_only(porcelain, expected):
    assert commit_label("c69651c", porcelain) == expected


def make_report(folder: Path, inputs: dict[str, bytes]) -> dict[str, str]:
    hashes = {name: hashlib.sha256(content).hexdigest() for name, content in inputs.items()}
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text(json.dumps({"verdict": "OPEN", "inputs": hashes}))
    return hashes


def test_changed_inputs_are_those_whose_hash_moved():
    hashes = {name: hashlib.sha256(content).hexdigest()
              for name, content in {"a.sp": b"one", "b.sp": b"two", "c.gds": b"three"}.items()}
    now = {"a.sp": b"one", "b.sp": b"two, edited"}
    assert changed_inputs(hashes, now.get) == ("b.sp", "c.gds")


def test_caption_of_a_sign_off_run(tmp_path):
    run = tmp_path / "frontend"
    make_report(run, {"a.sp": b"one", "b.sp": b"two"})
    same = run_origin(run, {"a.sp": b"one", "b.sp": b"two"}.get)
    moved = run_origin(run, {"a.sp": b"one", "b.sp": b"edited"}.get)
    assert caption("make figures", "c69651c", same) == "make figures on the make signoff run, commit c69651c"
    assert caption("make figures", "c69651c + local changes", moved) == (
        "make figures on the make signoff run, commit c69651c + local changes, "
        "1 of the run's 2 inputs changed since the run")


def test_caption_of_a_run_without_a_report():
    origin = run_origin(RUN)
    assert origin == RunOrigin(folder=RUN, report=False, inputs=0, changed=())
    assert caption("make figures", "c69651c", RunOrigin(Path("tests/cases/figures_run"), False, 0, ())) \
        == CAPTION


def test_a_report_without_inputs_is_refused(tmp_path):
    (tmp_path / "report.json").write_text('{"verdict": "OPEN"}')
    with pytest.raises(FiguresError, match="no inputs object"):
        read_report_inputs(tmp_path)
    (tmp_path / "report.json").write_text('{"inputs": {"a.sp": 3}}')
    with pytest.raises(FiguresError, match="does not map files to hashes"):
        read_report_inputs(tmp_path)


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


def figure_texts(figure):
    return [text.get_text() for text in figure.texts]


def test_plot_of_the_sweeps(tmp_path):
    figure = plot_sweeps(read_sweeps(RUN, CORNERS), tmp_path / "vbe_dvbe.png", CAPTION)
    assert_png(tmp_path / "vbe_dvbe.png")
    assert figure_texts(figure) == [CAPTION]


def test_plot_of_the_residuals(tmp_path):
    figure = plot_residuals(read_sweeps(RUN, CORNERS), tmp_path / "dvbe_residual.png", CAPTION)
    assert_png(tmp_path / "dvbe_residual.png")
    assert figure_texts(figure) == [CAPTION]


def test_histogram_of_the_samples(tmp_path):
    figure = plot_samples(read_samples(RUN, expected=3), tmp_path / "dvbe_mc.png", CAPTION)
    assert_png(tmp_path / "dvbe_mc.png")
    assert figure_texts(figure) == [CAPTION]


NO_MATPLOTLIB = """
import sys
sys.modules["matplotlib"] = None
from pathlib import Path
from intratherm import figures
run = Path(sys.argv[1])
print(figures.spec_table(figures.summarize(figures.read_values(run / "spec/values.csv"))))
try:
    figures.plot_samples(figures.read_samples(run, expected=3), Path(sys.argv[2]), "caption")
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
    done = subprocess.run([sys.executable, "-m", "intratherm.figures", "tests/cases/figures_run",
                           str(tmp_path), "--corners", "tt,ss", "--samples", "3",
                           "--command", "make figures", "--commit", "c69651c"],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    tables = done.stdout.strip().split("\n\n")
    assert [table.splitlines()[0].split(" | ")[0] for table in tables] == \
        ["| corner", "| DEM state", "| sample", "| over the samples", "| row"]
    assert f'figures: caption "{CAPTION}"' in done.stderr
    assert "| greatest | 0.6000 | 3 | 5 |" in tables[3]
    for name in ("vbe_dvbe.png", "dvbe_residual.png", "dvbe_mc.png"):
        assert f"figures: wrote {tmp_path / name}" in done.stderr
        assert_png(tmp_path / name)


@pytest.mark.parametrize("spoil, problem", [
    (lambda run: shutil.rmtree(run), "run folder missing"),
    (lambda run: (run / "spec/values.csv").unlink(), "values.csv: missing"),
    (lambda run: (run / "spec/dem/ss_temp_27/run.log").unlink(), "ss_temp_27/run.log: missing"),
    (lambda run: shutil.copy(SPOILT / "dem_garbled.log", run / "spec/dem/tt_temp_27/run.log"),
     "'4x.5' is not a number"),
    (lambda run: shutil.copy(SPOILT / "values_garbled.csv", run / "spec/values.csv"),
     "'5.0x' is not a number"),
    (lambda run: shutil.copy(SPOILT / "dem_garbled.log", run / "spec/dem/tt_temp_27_sample_1/run.log"),
     "sample_1/run.log: line"),
    (lambda run: (run / "report.json").write_text("{}"), "no inputs object"),
], ids=["no_run_folder", "no_values", "no_dem_log", "garbled_dem_log", "garbled_values",
        "garbled_sample", "report_without_inputs"])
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
