"""Temperature-sweep figures."""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .command import fail, print_figures, read_columns, run_file

DEM_STATES = 6
ZERO_CELSIUS_K = 273.15
MIN_POINTS = 3
SWEEP_FILE = "dvbe_sweep.txt"

# Quoted temperatures by figure suffix. 27 C lies between two points of a 5 C sweep and
# is interpolated linearly, which misses VBE's curvature over 5 K by microvolts.
QUOTED_TEMPS_C = {"m40": -40.0, "27": 27.0, "125": 125.0}

# A quoted temperature this far outside the sweep still counts as inside. It absorbs
# only the rounding of the deck's temperature printout.
TEMP_MATCH_C = 1e-6

TEMP_COLUMN = "temp_c"
DVBE_COLUMNS = tuple(f"dvbe_{k}_v" for k in range(DEM_STATES))
VBE_COLUMNS = tuple(f"vbe_{k}_v" for k in range(DEM_STATES))


class SweepFileError(Exception):
    """The sweep file is missing, unreadable or incomplete: no figure can be made from it."""


@dataclass(frozen=True)
class Sweep:
    temp_c: np.ndarray   # (n,)
    dvbe_v: np.ndarray   # (n, DEM_STATES)
    vbe_v: np.ndarray    # (n, DEM_STATES), emitter of the 1-unit BJT


@dataclass(frozen=True)
class Nonlinearity:
    pct: float               # largest deviation from the line, % of full scale
    worst_temp_c: float      # where it occurs
    slope_v_per_k: float     # slope of the line through the origin
    full_scale_v: float      # largest v of the sweep


def read_sweep(path: str | Path) -> Sweep:
    """Read the bench's sweep file; raise SweepFileError naming the first problem.

    The bench runs a transient at each temperature, steps through the DEM states and
    writes a header line of column names, then one row per temperature, fields separated
    by blanks. Columns may come in any order, and others are ignored.
    """
    path = Path(path)
    wanted = (TEMP_COLUMN, *DVBE_COLUMNS, *VBE_COLUMNS)
    numbers, table = read_columns(path, wanted, SweepFileError)

    # Check the temperatures
    if len(numbers) < MIN_POINTS:
        raise SweepFileError(f"{path}: {len(numbers)} temperature points, at least {MIN_POINTS} needed")
    temp_c = table[:, 0]
    for row in range(1, len(numbers)):
        if not temp_c[row] > temp_c[row - 1]:
            raise SweepFileError(f"{path}: line {numbers[row]}: temperature {temp_c[row]:.10g} C "
                                 f"does not exceed the previous {temp_c[row - 1]:.10g} C")
    return Sweep(temp_c=temp_c,
                 dvbe_v=table[:, 1:1 + DEM_STATES],
                 vbe_v=table[:, 1 + DEM_STATES:])



def dem_average(per_state: np.ndarray) -> np.ndarray:
    """Mean over the DEM states (axis 1) at each temperature."""
    per_state = np.asarray(per_state, dtype=float)
    if per_state.ndim != 2 or per_state.shape[1] != DEM_STATES:
        raise ValueError(f"expected (n, {DEM_STATES}) values, one column per DEM state; "
                         f"got shape {per_state.shape}")
    return per_state.mean(axis=1)


def fit_through_origin(temp_k: np.ndarray, v: np.ndarray) -> float:
    """Slope of the least-squares line through the origin: sum(T v) / sum(T^2)."""
    temp_k, v = np.asarray(temp_k, dtype=float), np.asarray(v, dtype=float)
    if temp_k.shape != v.shape or temp_k.ndim != 1:
        raise ValueError(f"temperatures {temp_k.shape} and values {v.shape} must be equal 1-D arrays")
    weight = float(np.dot(temp_k, temp_k))
    if weight <= 0.0:
        raise ValueError("no non-zero temperature to fit a line through the origin")
    return float(np.dot(temp_k, v)) / weight


def nonlinearity(temp_c: np.ndarray, v: np.ndarray) -> Nonlinearity:
    """Largest deviation of v from its line through the origin (T in kelvin), % of full scale.

    v is the DEM-averaged dVBE, and full scale is its largest value over the sweep. On
    equal deviations the coldest temperature is reported.
    """
    temp_c, v = np.asarray(temp_c, dtype=float), np.asarray(v, dtype=float)
    temp_k = temp_c + ZERO_CELSIUS_K
    slope = fit_through_origin(temp_k, v)
    full_scale = float(v.max())
    if not full_scale > 0.0:
        raise ValueError(f"full scale {full_scale:g} V is not positive: no PTAT voltage to judge")

    # Find the worst point, the coldest of equals
    deviation = np.abs(v - slope * temp_k)
    worst = min(np.flatnonzero(deviation == deviation.max()), key=lambda index: temp_c[index])
    return Nonlinearity(pct=100.0 * float(deviation[worst]) / full_scale,
                        worst_temp_c=float(temp_c[worst]),
                        slope_v_per_k=slope,
                        full_scale_v=full_scale)


def figures(sweep: Sweep) -> dict[str, float]:
    """The bench's figures, by the names the specification and the datasheet use."""
    dvbe = dem_average(sweep.dvbe_v)
    vbe = dem_average(sweep.vbe_v)
    linearity = nonlinearity(sweep.temp_c, dvbe)
    result = {
        "dvbe_nonlin_pct": linearity.pct,
        "dvbe_worst_temp_c": linearity.worst_temp_c,
        "dvbe_slope_uv_per_k": linearity.slope_v_per_k * 1e6,
    }

    # Read dVBE and VBE at the quoted temperatures
    for suffix, quoted_c in QUOTED_TEMPS_C.items():
        result[f"dvbe_{suffix}_mv"] = _value_at(sweep.temp_c, dvbe, quoted_c) * 1e3
        result[f"vbe_{suffix}_mv"] = _value_at(sweep.temp_c, vbe, quoted_c) * 1e3
    return result


def _value_at(temp_c: np.ndarray, v: np.ndarray, wanted_c: float) -> float:
    """v at a quoted temperature: the point itself, or linear between its two neighbours."""
    if not temp_c[0] - TEMP_MATCH_C <= wanted_c <= temp_c[-1] + TEMP_MATCH_C:
        raise SweepFileError(f"the sweep ({temp_c[0]:.10g} to {temp_c[-1]:.10g} C) does not "
                             f"reach {wanted_c:g} C")
    return float(np.interp(wanted_c, temp_c, v))


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m intratherm.analysis.sweep",
        description="Print the figures of the sweep bench, one `name = value` line each. "
                    "Exit status 1, with the reason on stderr, when they cannot be made.")
    parser.add_argument("file", nargs="?", type=Path,
                        help=f"sweep file (default: $SIGNOFF_DIR/{SWEEP_FILE})")
    args = parser.parse_args(argv)
    try:
        path = args.file or run_file(SWEEP_FILE, SweepFileError)
        sweep = read_sweep(path)
    except SweepFileError as error:
        return fail("sweep", str(error))
    try:
        results = figures(sweep)
    except (SweepFileError, ValueError) as error:
        return fail("sweep", f"{path}: {error}")
    return print_figures(results)




if __name__ == "__main__":
    sys.exit(main())
