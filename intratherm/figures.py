"""Datasheet plots and tables."""
from __future__ import annotations

import argparse
import csv
import hashlib
import json
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import TYPE_CHECKING, Callable

import numpy as np

from .analysis.command import fail
from .analysis.sweep import (DEM_STATES, SWEEP_FILE, ZERO_CELSIUS_K, Sweep, SweepFileError,
                             dem_average, fit_through_origin, nonlinearity, read_sweep)
from .analysis.sweep import figures as sweep_figures

if TYPE_CHECKING:
    from matplotlib.figure import Figure

ROOT = Path(__file__).resolve().parent.parent
REPORT_FILE = "report.json"

PLOT_CORNERS = ("tt", "ss", "ff")
KNOWN_CORNERS = ("tt", "ss", "ff", "ff_res_high", "ss_res_low")
MC_SAMPLES = 40
MC_CORNER = "tt"
DEM_TEMP = "temp_27"

QUOTED_TEMPS = (("m40", "−40 °C"), ("27", "27 °C"), ("125", "125 °C"))
NOMINAL = {"temp": 27.0, "vdd": 1.8}
VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")
UNITS = {"uA": "µA", "um2": "µm²", "ohm": "Ω", "kohm": "kΩ", "deg": "°"}

# The dem bench prints each state to six significant digits, so the mean of the six printed
# states may stray from the bench's own average by up to 0.5 µV. A larger gap means the
# log is garbled or the average was taken over other states.
AVERAGE_MATCH_MV = 1e-3

FIGURE_LINE = re.compile(r"(?P<name>(?:dvbe|vbe)_(?P<state>\d+)_mv|dvbe_mv)\s*=\s*(?P<value>\S*)")
MEASURE_LINE = re.compile(r"(?:dvbe|vbe)_\d+\s*=\s*\S+\s+from=\s*\S+\s+to=\s*\S+")
SAMPLE_FOLDER = re.compile(rf"{MC_CORNER}_{DEM_TEMP}_sample_(?P<index>.*)")

CAPTION_POINTS = 6.5
CAPTION_INCHES = 0.22


class FiguresError(Exception):
    """A run file is missing, garbled or incomplete: no figure can be made from it."""


@dataclass(frozen=True)
class DemRun:
    dvbe_mv: np.ndarray   # (DEM_STATES,)
    vbe_mv: np.ndarray    # (DEM_STATES,)
    average_mv: float     # the bench's own DEM average of dVBE


@dataclass(frozen=True)
class Departure:
    sample: int
    state: int
    mv: float             # |dVBE of the state - the sample's DEM average|


@dataclass(frozen=True)
class RunOrigin:
    folder: Path
    report: bool                 # the folder holds a sign-off report
    inputs: int                  # files the report hashes
    changed: tuple[str, ...]     # of them, those that differ from the commit or the build


@dataclass(frozen=True)
class Entry:
    row: str
    where: str
    value: float
    unit: str
    netlist: str
    corner: str | None
    conditions: dict[str, float]


@dataclass(frozen=True)
class RowSummary:
    row: str
    unit: str
    least: Entry
    nominal: Entry | None
    greatest: Entry


def _read_text(path: Path) -> str:
    try:
        return path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise FiguresError(f"{path}: missing") from None
    except OSError as problem:
        raise FiguresError(f"{path}: cannot read: {problem.strerror}") from None
    except UnicodeDecodeError:
        raise FiguresError(f"{path}: not a text file") from None


def read_dem_log(path: str | Path) -> DemRun:
    """The six states and the DEM average that the dem bench prints into its run.log."""
    path = Path(path)
    text = _read_text(path)

    # Collect the figure lines
    found: dict[str, float] = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line.startswith(("dvbe", "vbe")) or MEASURE_LINE.fullmatch(line):
            continue
        match = FIGURE_LINE.fullmatch(line)
        if not match:
            raise FiguresError(f"{path}: line {number}: unparsed line {line!r}")
        name, state = match["name"], match["state"]
        if state is not None and int(state) >= DEM_STATES:
            raise FiguresError(f"{path}: line {number}: {name} names a state beyond the "
                               f"{DEM_STATES} DEM states")
        if name in found:
            raise FiguresError(f"{path}: line {number}: {name} is printed twice")
        found[name] = _number(match["value"], f"{path}: line {number}: {name}")

    # Check that every figure is there
    wanted = ([f"dvbe_{k}_mv" for k in range(DEM_STATES)]
              + [f"vbe_{k}_mv" for k in range(DEM_STATES)] + ["dvbe_mv"])
    missing = [name for name in wanted if name not in found]
    if missing:
        raise FiguresError(f"{path}: missing {', '.join(missing)}")
    run = DemRun(dvbe_mv=np.array([found[f"dvbe_{k}_mv"] for k in range(DEM_STATES)]),
                 vbe_mv=np.array([found[f"vbe_{k}_mv"] for k in range(DEM_STATES)]),
                 average_mv=found["dvbe_mv"])

    # Compare the bench's average with the states
    states_mean = float(run.dvbe_mv.mean())
    if abs(states_mean - run.average_mv) > AVERAGE_MATCH_MV:
        raise FiguresError(f"{path}: dvbe_mv = {run.average_mv:.10g} but the six states "
                           f"average {states_mean:.10g} mV")
    return run


def read_dem_corners(run_folder: Path, corners: tuple[str, ...]) -> dict[str, DemRun]:
    return {corner: read_dem_log(run_folder / "spec" / "dem" / f"{corner}_{DEM_TEMP}" / "run.log")
            for corner in corners}


def read_sample_runs(run_folder: Path, expected: int = MC_SAMPLES) -> dict[int, DemRun]:
    """The dem bench's logs of the Monte Carlo samples 1 to expected, by sample number."""
    folder = Path(run_folder) / "spec" / "dem"
    if not folder.is_dir():
        raise FiguresError(f"{folder}: missing folder")

    # Number the sample folders
    indices = []
    for entry in sorted(folder.iterdir()):
        match = SAMPLE_FOLDER.fullmatch(entry.name)
        if not match:
            continue
        if not re.fullmatch(r"[1-9]\d*", match["index"]):
            raise FiguresError(f"{entry}: unparsed sample folder name")
        indices.append(int(match["index"]))

    # Insist on exactly 1 to expected
    missing = sorted(set(range(1, expected + 1)) - set(indices))
    extra = sorted(set(indices) - set(range(1, expected + 1)))
    if missing or extra:
        found = f"{len(indices)} samples in {folder}, {expected} expected"
        if missing:
            found += f", missing {', '.join(map(str, missing))}"
        if extra:
            found += f", unexpected {', '.join(map(str, extra))}"
        raise FiguresError(found)
    return {k: read_dem_log(folder / f"{MC_CORNER}_{DEM_TEMP}_sample_{k}" / "run.log")
            for k in range(1, expected + 1)}


def read_samples(run_folder: Path, expected: int = MC_SAMPLES) -> np.ndarray:
    """The DEM-averaged dVBE of the Monte Carlo samples 1 to expected, in mV."""
    runs = read_sample_runs(run_folder, expected)
    return np.array([run.average_mv for run in runs.values()])


def largest_departures(runs: dict[int, DemRun]) -> list[Departure]:
    """The state of each sample furthest from the sample's DEM average, the first of equals."""
    departures = []
    for sample, run in runs.items():
        distance = np.abs(run.dvbe_mv - run.average_mv)
        state = int(np.argmax(distance))
        departures.append(Departure(sample=sample, state=state, mv=float(distance[state])))
    return departures


def greatest_and_median(departures: list[Departure]) -> tuple[Departure, float]:
    """The greatest departure over the samples, the lowest sample of equals, and the median."""
    if not departures:
        raise FiguresError("no mismatch sample to take the DEM states from")
    greatest = min(departures, key=lambda departure: (-departure.mv, departure.sample))
    return greatest, float(np.median([departure.mv for departure in departures]))


def spread(samples_mv: np.ndarray) -> tuple[float, float]:
    """Mean and sigma/mean of the samples, sigma with n - 1 in the denominator."""
    samples_mv = np.asarray(samples_mv, dtype=float)
    if samples_mv.ndim != 1 or len(samples_mv) < 2:
        raise FiguresError(f"{samples_mv.size} samples, at least 2 needed for a sigma")
    mean = float(samples_mv.mean())
    return mean, float(samples_mv.std(ddof=1)) / mean


def read_sweeps(run_folder: Path, corners: tuple[str, ...]) -> dict[str, Sweep]:
    sweeps = {}
    for corner in corners:
        path = run_folder / "spec" / "sweep" / corner / SWEEP_FILE
        try:
            sweeps[corner] = read_sweep(path)
        except SweepFileError as error:
            raise FiguresError(str(error)) from None
    return sweeps


def quoted_values(sweep: Sweep, where: str) -> dict[str, float]:
    """VBE and DEM-averaged dVBE at the quoted temperatures, in mV."""
    try:
        return sweep_figures(sweep)
    except (SweepFileError, ValueError) as error:
        raise FiguresError(f"{where}: {error}") from None


def residuals_uv(sweep: Sweep) -> np.ndarray:
    """DEM-averaged dVBE less its least-squares line through the origin (T in kelvin), in uV.

    The line is the one that the linearity row judges.
    """
    temp_k = sweep.temp_c + ZERO_CELSIUS_K
    dvbe = dem_average(sweep.dvbe_v)
    try:
        slope = fit_through_origin(temp_k, dvbe)
    except ValueError as error:
        raise FiguresError(str(error)) from None
    return 1e6 * (dvbe - slope * temp_k)


def residual_corners(run_folder: Path, corners: tuple[str, ...]) -> tuple[str, ...]:
    """The corners asked for, then every other known corner that the run swept."""
    swept = [corner for corner in KNOWN_CORNERS
             if corner not in corners and (run_folder / "spec" / "sweep" / corner).is_dir()]
    return corners + tuple(swept)


def parse_where(where: str, context: str) -> tuple[str | None, dict[str, float]]:
    """Corner and conditions of a values.csv `where` field, or no corner for a description.

    The field is a corner followed by name=value conditions and an optional note after a
    comma (`tt temp=27, sigma/mean of 40 samples`), or a plain description without any
    `=` (`the bounding box of frontend`).
    """
    head = where.split(",", 1)[0]
    tokens = head.split()
    if not tokens:
        raise FiguresError(f"{context}: empty where field")
    if tokens[0] not in KNOWN_CORNERS:
        if "=" in where:
            raise FiguresError(f"{context}: unparsed where field {where!r}")
        return None, {}

    # Read the conditions
    conditions = {}
    for token in tokens[1:]:
        name, equals, value = token.partition("=")
        if not equals or not name or name in conditions:
            raise FiguresError(f"{context}: unparsed condition {token!r} in {where!r}")
        conditions[name] = _number(value, f"{context}: {name}")
    return tokens[0], conditions


def read_values(path: str | Path) -> list[Entry]:
    path = Path(path)
    text = _read_text(path)

    # Check the header
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != list(VALUE_COLUMNS):
        raise FiguresError(f"{path}: line 1: header {header!r}, expected {','.join(VALUE_COLUMNS)}")

    # Read every line
    entries = []
    for fields in reader:
        context = f"{path}: line {reader.line_num}"
        if len(fields) != len(VALUE_COLUMNS):
            raise FiguresError(f"{context}: {len(fields)} fields, the header has {len(VALUE_COLUMNS)}")
        row, where, value, unit, netlist = (field.strip() for field in fields)
        if not row:
            raise FiguresError(f"{context}: no row name")
        corner, conditions = parse_where(where, context)
        entries.append(Entry(row=row, where=where, value=_number(value, f"{context}: {row}"),
                             unit=unit, netlist=netlist, corner=corner, conditions=conditions))
    if not entries:
        raise FiguresError(f"{path}: no values")
    return entries


def summarize(entries: list[Entry]) -> list[RowSummary]:
    """Least, nominal and greatest value of each row, rows in the order of the file.

    On equal values the first in the file is named. The nominal value is the one at tt
    whose conditions, if any, are 27 C and 1.8 V.
    """
    rows: dict[str, list[Entry]] = {}
    for entry in entries:
        rows.setdefault(entry.row, []).append(entry)

    summaries = []
    for row, group in rows.items():
        for field in ("unit", "netlist"):
            kinds = sorted({getattr(entry, field) for entry in group})
            if len(kinds) > 1:
                raise FiguresError(f"row {row} mixes {field}s {', '.join(map(repr, kinds))}")

        # Pick the ends and the nominal value
        least = min(group, key=lambda entry: entry.value)
        greatest = max(group, key=lambda entry: entry.value)
        nominal = [entry for entry in group if entry.corner == "tt"
                   and all(NOMINAL.get(name) == value for name, value in entry.conditions.items())]
        if len(nominal) > 1:
            raise FiguresError(f"row {row} has {len(nominal)} nominal values: "
                               f"{'; '.join(entry.where for entry in nominal)}")
        summaries.append(RowSummary(row=row, unit=group[0].unit, least=least,
                                    nominal=nominal[0] if nominal else None, greatest=greatest))
    return summaries


def markdown_table(header: list[str], rows: list[list[str]]) -> str:
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def sweep_table(sweeps: dict[str, Sweep]) -> str:
    header = ["corner"] + [f"VBE at {label} (mV)" for _, label in QUOTED_TEMPS] \
        + [f"ΔVBE at {label} (mV)" for _, label in QUOTED_TEMPS]
    rows = []
    for corner, sweep in sweeps.items():
        values = quoted_values(sweep, f"sweep at {corner}")
        rows.append([corner] + [f"{values[f'vbe_{suffix}_mv']:.3f}" for suffix, _ in QUOTED_TEMPS]
                    + [f"{values[f'dvbe_{suffix}_mv']:.3f}" for suffix, _ in QUOTED_TEMPS])
    return markdown_table(header, rows)


def dem_table(runs: dict[str, DemRun]) -> str:
    header = ["DEM state"]
    for corner in runs:
        header += [f"ΔVBE, {corner} (mV)", f"VBE, {corner} (mV)"]
    rows = []
    for k in range(DEM_STATES):
        rows.append([str(k)] + [f"{value:.3f}" for run in runs.values()
                                for value in (run.dvbe_mv[k], run.vbe_mv[k])])
    rows.append(["DEM average"] + [f"{value:.3f}" for run in runs.values()
                                   for value in (run.average_mv, float(run.vbe_mv.mean()))])
    return markdown_table(header, rows)


def departure_table(departures: list[Departure], runs: dict[int, DemRun]) -> str:
    header = ["sample", "DEM average (mV)", "furthest state", "its distance from the average (mV)"]
    rows = [[str(departure.sample), f"{runs[departure.sample].average_mv:.4f}", str(departure.state),
             f"{departure.mv:.4f}"] for departure in departures]
    return markdown_table(header, rows)


def departure_summary(departures: list[Departure]) -> str:
    greatest, median = greatest_and_median(departures)
    header = ["over the samples", "distance of the furthest state (mV)", "sample", "state"]
    rows = [["greatest", f"{greatest.mv:.4f}", str(greatest.sample), str(greatest.state)],
            [f"median of the {len(departures)} samples' largest", f"{median:.4f}", "", ""]]
    return markdown_table(header, rows)


def spec_table(summaries: list[RowSummary]) -> str:
    header = ["row", "least", "at", "nominal", "greatest", "at", "unit"]
    rows = []
    for summary in summaries:
        nominal = _format(summary.nominal.value) if summary.nominal else "—"
        rows.append([summary.row, _format(summary.least.value), summary.least.where, nominal,
                     _format(summary.greatest.value), summary.greatest.where,
                     UNITS.get(summary.unit, summary.unit)])
    return markdown_table(header, rows)


def commit_label(head: str, porcelain: str) -> str:
    """The commit as a caption names it, marked when `git status --porcelain` lists a tracked change.

    A redrawn picture is not counted, so that the plots and the floorplan drawn one after
    another all name the clean commit they were drawn at.
    """
    changed = [line for line in porcelain.splitlines()
               if line.strip() and not line.startswith("??") and not line.rstrip().endswith(".png")]
    return f"{head} + local changes" if changed else head


def checkout_state(root: Path = ROOT) -> tuple[str, str]:
    """The short commit of HEAD and the output of `git status --porcelain` in root."""
    head = _git(root, "rev-parse", "--short", "HEAD").strip()
    return head, _git(root, "status", "--porcelain")


def committed_reader(root: Path = ROOT) -> Callable[[str], bytes | None]:
    """A reader of files as HEAD holds them, or as built for files that git does not track."""
    tracked = set(_git(root, "ls-files", "-z").split("\0"))

    def read(relative: str) -> bytes | None:
        if relative in tracked:
            done = subprocess.run(["git", "-C", str(root), "show", f"HEAD:{relative}"],
                                  capture_output=True, timeout=60)
            return done.stdout if done.returncode == 0 else None
        try:
            return (root / relative).read_bytes()
        except OSError:
            return None
    return read


def read_report_inputs(run_folder: Path) -> dict[str, str] | None:
    """The SHA-256 of every input that the sign-off report of the run lists, or None without a report."""
    path = Path(run_folder) / REPORT_FILE
    if not path.exists():
        return None
    try:
        inputs = json.loads(_read_text(path))["inputs"]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise FiguresError(f"{path}: no inputs object in the sign-off report") from None
    if not isinstance(inputs, dict) or not all(isinstance(value, str) for value in inputs.values()):
        raise FiguresError(f"{path}: the inputs object does not map files to hashes")
    return inputs


def changed_inputs(inputs: dict[str, str], read: Callable[[str], bytes | None]) -> tuple[str, ...]:
    """The inputs whose content, as read, no longer has the hash the report gives."""
    changed = []
    for relative, digest in inputs.items():
        content = read(relative)
        if content is None or hashlib.sha256(content).hexdigest() != digest:
            changed.append(relative)
    return tuple(changed)


def run_origin(run_folder: Path, read: Callable[[str], bytes | None] | None = None) -> RunOrigin:
    inputs = read_report_inputs(run_folder)
    if inputs is None:
        return RunOrigin(folder=Path(run_folder), report=False, inputs=0, changed=())
    return RunOrigin(folder=Path(run_folder), report=True, inputs=len(inputs),
                     changed=changed_inputs(inputs, read or committed_reader()))


def caption(command: str, commit: str, origin: RunOrigin) -> str:
    """The line under a plot that names the command, the run and the commit."""
    if not origin.report:
        return f"{command} on the run in {origin.folder}, commit {commit}"
    text = f"{command} on the make signoff run, commit {commit}"
    if origin.changed:
        text += f", {len(origin.changed)} of the run's {origin.inputs} inputs changed since the run"
    return text


def add_caption(figure, text: str) -> None:
    """Write the caption along the lower edge, clear of the constrained layout."""
    height = figure.get_figheight()
    figure.get_layout_engine().set(rect=(0, CAPTION_INCHES / height, 1, 1 - CAPTION_INCHES / height))
    figure.text(0.01, 0.04 / height, text, fontsize=CAPTION_POINTS, color="0.35", ha="left", va="bottom")


def plot_sweeps(sweeps: dict[str, Sweep], path: Path, caption_text: str) -> Figure:
    Figure, FigureCanvasAgg = matplotlib_classes()
    figure = Figure(figsize=(10, 4.2), layout="constrained")
    FigureCanvasAgg(figure)
    vbe_axes, dvbe_axes = figure.subplots(1, 2)
    for corner, sweep in sweeps.items():
        vbe_axes.plot(sweep.temp_c, 1e3 * dem_average(sweep.vbe_v), marker=".", label=corner)
        dvbe_axes.plot(sweep.temp_c, 1e3 * dem_average(sweep.dvbe_v), marker=".", label=corner)
    vbe_axes.set_ylabel(r"$V_\mathrm{BE}$ (mV)")
    vbe_axes.set_title(r"$V_\mathrm{BE}$ at one unit current, mean of the six DEM states", fontsize=10)
    dvbe_axes.set_ylabel(r"$\Delta V_\mathrm{BE}$ (mV)")
    dvbe_axes.set_title(r"$\Delta V_\mathrm{BE}$, DEM average", fontsize=10)
    for axes in (vbe_axes, dvbe_axes):
        axes.set_xlabel("temperature (°C)")
        axes.grid(True, alpha=0.3)
        axes.legend(title="corner")
    add_caption(figure, caption_text)
    figure.savefig(path, dpi=150)
    return figure


def plot_residuals(sweeps: dict[str, Sweep], path: Path, caption_text: str) -> Figure:
    Figure, FigureCanvasAgg = matplotlib_classes()
    figure = Figure(figsize=(7, 4.2), layout="constrained")
    FigureCanvasAgg(figure)
    axes = figure.subplots()
    for corner, sweep in sweeps.items():
        try:
            linearity = nonlinearity(sweep.temp_c, dem_average(sweep.dvbe_v))
        except ValueError as error:
            raise FiguresError(f"sweep at {corner}: {error}") from None
        axes.plot(sweep.temp_c, residuals_uv(sweep), marker=".",
                  label=f"{corner}, {linearity.pct:.3f} % of full scale")
    axes.axhline(0.0, color="black", linewidth=0.8)
    axes.set_xlabel("temperature (°C)")
    axes.set_ylabel(r"residual of $\Delta V_\mathrm{BE}$ (µV)")
    axes.set_title(r"DEM-averaged $\Delta V_\mathrm{BE}$ less its least-squares line through "
                   r"0 K", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(title="corner, largest residual")
    add_caption(figure, caption_text)
    figure.savefig(path, dpi=150)
    return figure


def plot_samples(samples_mv: np.ndarray, path: Path, caption_text: str) -> Figure:
    Figure, FigureCanvasAgg = matplotlib_classes()
    mean, relative_sigma = spread(samples_mv)
    figure = Figure(figsize=(6, 4.2), layout="constrained")
    FigureCanvasAgg(figure)
    axes = figure.subplots()
    axes.hist(samples_mv, bins="auto", edgecolor="black", linewidth=0.5)
    axes.axvline(mean, color="black", linestyle="--", linewidth=1)
    axes.text(0.03, 0.95, f"{len(samples_mv)} samples, {MC_CORNER}, 27 °C\n"
              f"mean = {mean:.4f} mV\nσ/mean = {relative_sigma:.3g}",
              transform=axes.transAxes, va="top", ha="left",
              bbox={"facecolor": "white", "edgecolor": "0.7"})
    axes.set_xlabel(r"DEM-averaged $\Delta V_\mathrm{BE}$ (mV)")
    axes.set_ylabel("samples")
    axes.ticklabel_format(axis="x", useOffset=False)
    add_caption(figure, caption_text)
    figure.savefig(path, dpi=150)
    return figure


def matplotlib_classes():
    # Import here so that the tables need only the base install
    try:
        from matplotlib.backends.backend_agg import FigureCanvasAgg
        from matplotlib.figure import Figure
    except ImportError:
        raise FiguresError("matplotlib is not installed, install the plot extra "
                           "(pip install -e '.[plot]')") from None
    return Figure, FigureCanvasAgg


def _number(text: str, where: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise FiguresError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FiguresError(f"{where}: {text!r} is not a finite number")
    return value


def _format(value: float) -> str:
    return f"{value:.6g}"


def _git(root: Path, *args: str) -> str:
    try:
        done = subprocess.run(["git", "-C", str(root), *args], capture_output=True, text=True,
                              timeout=60)
    except OSError as problem:
        raise FiguresError(f"cannot run git to name the commit: {problem}; give it with --commit") from None
    if done.returncode != 0:
        raise FiguresError(f"git {' '.join(args)} failed in {root}: {done.stderr.strip()}; "
                           f"give the commit with --commit")
    return done.stdout


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m intratherm.figures",
        description="Draw the datasheet's plots from a sign-off run of the front end and print "
                    "its tables in Markdown. Exit status 1, with the reason on stderr, when a "
                    "figure cannot be made.")
    parser.add_argument("run", type=Path, help="the run folder, e.g. build/signoff/frontend")
    parser.add_argument("out", type=Path,
                        help="folder for vbe_dvbe.png, dvbe_residual.png and dvbe_mc.png")
    parser.add_argument("--corners", default=",".join(PLOT_CORNERS),
                        help="corners of the plots and of the first two tables; the residual "
                             "plot adds every other corner that the run swept (default: %(default)s)")
    parser.add_argument("--samples", type=int, default=MC_SAMPLES,
                        help="Monte Carlo samples expected at tt, 27 C (default: %(default)s)")
    parser.add_argument("--command", default="python -m intratherm.figures",
                        help="the command that the plots' caption names (default: %(default)s)")
    parser.add_argument("--commit",
                        help="the commit that the caption names (default: git's HEAD, marked "
                             "+ local changes when a tracked file has changed)")
    args = parser.parse_args(argv)
    corners = tuple(corner for corner in args.corners.split(",") if corner)

    try:
        if not args.run.is_dir():
            raise FiguresError(f"{args.run}: run folder missing, make signoff writes "
                               f"build/signoff/frontend")
        if not args.out.is_dir():
            raise FiguresError(f"{args.out}: output folder missing")
        if not corners:
            raise FiguresError("no corner given")

        # Name the run and the commit
        commit = args.commit or commit_label(*checkout_state())
        origin = run_origin(args.run)
        caption_text = caption(args.command, commit, origin)
        print(f"figures: caption \"{caption_text}\"", file=sys.stderr)
        if origin.changed:
            print(f"figures: inputs changed since the run: {', '.join(origin.changed)}", file=sys.stderr)

        # Read the run
        print(f"figures: reading {args.run}", file=sys.stderr)
        sweeps = read_sweeps(args.run, corners)
        residual_sweeps = read_sweeps(args.run, residual_corners(args.run, corners))
        dem_runs = read_dem_corners(args.run, corners)
        sample_runs = read_sample_runs(args.run, args.samples)
        samples = np.array([run.average_mv for run in sample_runs.values()])
        departures = largest_departures(sample_runs)
        summaries = summarize(read_values(args.run / "spec" / "values.csv"))
        tables = [sweep_table(sweeps), dem_table(dem_runs), departure_table(departures, sample_runs),
                  departure_summary(departures), spec_table(summaries)]

        # Draw the plots
        for name, draw, data in (("vbe_dvbe.png", plot_sweeps, sweeps),
                                 ("dvbe_residual.png", plot_residuals, residual_sweeps),
                                 ("dvbe_mc.png", plot_samples, samples)):
            try:
                draw(data, args.out / name, caption_text)
            except OSError as problem:
                raise FiguresError(f"{args.out / name}: cannot write: {problem}") from None
            print(f"figures: wrote {args.out / name}", file=sys.stderr)
    except FiguresError as error:
        return fail("figures", str(error))

    print("\n\n".join(tables))
    return 0


if __name__ == "__main__":
    sys.exit(main())
