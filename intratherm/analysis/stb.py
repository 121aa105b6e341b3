"""Loop-gain margins of the stb bench."""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

import numpy as np

from .command import fail, print_figures, read_columns, run_file
from scipy.special import sici

FREQUENCY_COLUMN = "frequency"
REAL_COLUMN = "t_re"
IMAGINARY_COLUMN = "t_im"
COLUMNS = (FREQUENCY_COLUMN, REAL_COLUMN, IMAGINARY_COLUMN)
DEFAULT_NAME = "loop_gain.txt"

# Operating point of the opened loop
OPERATING_POINT_NAME = "operating_point.txt"
OPERATING_POINT_COLUMNS = ("offset_mv", "headroom_v")
OFFSET_LIMIT_MV = 5.0
HEADROOM_LIMIT_V = 0.3

MIN_ROWS = 10
UNITY_DB = 0.0
DC_PHASE_LIMIT_DEG = 90.0
# The gain margin is read wherever T lies on the negative real axis, so every odd multiple
# of 180 deg counts: -180, -540, ... and, for a phase that leads, +180.
CROSSOVER_PHASE_DEG = 180.0
TURN_DEG = 360.0

# Step response of T/(1+T)
RESPONSE_POINTS = 40_000
TAIL_DB = -60.0
SWEEP_END_DB = -40.0
SETTLING_SPANS = 30.0
TIME_BLOCK = 32
TIME_POINTS = TIME_BLOCK * TIME_BLOCK
# The straight lines drawn between rows leave a settled response a few 1e-3 % above its final
# value, so an overshoot below this is reported as none.
OVERSHOOT_RESOLUTION_PCT = 0.01


class LoopGainFileError(Exception):
    """The loop-gain file is missing, unreadable or incomplete."""


class ResponseError(ValueError):
    """The return ratio is readable but has no margin to report."""


@dataclass(frozen=True)
class LoopGain:
    frequency_hz: np.ndarray
    t: np.ndarray

    @cached_property
    def magnitude_db(self) -> np.ndarray:
        return 20.0 * np.log10(np.abs(self.t))

    @cached_property
    def phase_deg(self) -> np.ndarray:
        # Unwrapping takes the shorter way round from one row to the next, so the grid must
        # be fine enough that the phase moves less than 180 deg between rows.
        return np.degrees(np.unwrap(np.angle(self.t)))


@dataclass(frozen=True)
class Crossing:
    frequency_hz: float
    magnitude_db: float
    phase_deg: float

    @property
    def phase_margin_deg(self) -> float:
        # Measure from the nearer of -180 and +180 deg, so that a phase lead at unity
        # gain gives a margin under 180 deg, as a lag does.
        return 180.0 - abs(self.phase_deg)

    @property
    def gain_margin_db(self) -> float:
        return -self.magnitude_db


def read_loop_gain(path: str | Path) -> LoopGain:
    """Read the bench's wrdata file, or raise LoopGainFileError naming the first problem."""
    path = Path(path)
    numbers, table = read_columns(path, COLUMNS, LoopGainFileError)

    # Check the frequencies and T
    if len(numbers) < MIN_ROWS:
        raise LoopGainFileError(f"{path}: {len(numbers)} rows, at least {MIN_ROWS} needed")
    frequency = table[:, 0]
    for row, number in enumerate(numbers):
        if not frequency[row] > 0.0:
            raise LoopGainFileError(f"{path}: line {number}: frequency {frequency[row]:g} Hz "
                                    f"is not positive")
        if row and not frequency[row] > frequency[row - 1]:
            raise LoopGainFileError(f"{path}: line {number}: frequency {frequency[row]:g} Hz "
                                    f"does not exceed the previous {frequency[row - 1]:g} Hz")
        if table[row, 1] == 0.0 and table[row, 2] == 0.0:
            raise LoopGainFileError(f"{path}: line {number}: T is zero, so it has no phase")
    return LoopGain(frequency_hz=frequency, t=table[:, 1] + 1j * table[:, 2])




def check_operating_point(path: str | Path) -> list[tuple[float, float]]:
    """Offset and headroom of every operating point the bench solved, refused unless each is
    the running loop.

    A loop solved at another point (Rb's top near VDD, inputs apart) has a return ratio that
    says nothing about the running loop, so its margins must not be judged.
    """
    path = Path(path)
    numbers, table = read_columns(path, OPERATING_POINT_COLUMNS, LoopGainFileError)
    if not numbers:
        raise LoopGainFileError(f"{path}: no operating point, the file has its header only")
    points = []
    for number, (offset_mv, headroom_v) in zip(numbers, table):
        if abs(offset_mv) > OFFSET_LIMIT_MV:
            raise LoopGainFileError(f"{path}: line {number}: the op-amp's inputs are "
                                    f"{offset_mv:.4g} mV apart, more than {OFFSET_LIMIT_MV:g} mV: "
                                    f"not the running loop")
        if headroom_v < HEADROOM_LIMIT_V:
            raise LoopGainFileError(f"{path}: line {number}: Rb's top is {headroom_v:.4g} V below "
                                    f"VDD, less than {HEADROOM_LIMIT_V:g} V: not the running loop")
        points.append((float(offset_mv), float(headroom_v)))
    return points


def unity_crossings(loop: LoopGain) -> list[Crossing]:
    """Every frequency where |T| passes through 1, up or down, lowest first."""
    above = loop.magnitude_db >= UNITY_DB
    return [_crossing(loop, i, loop.magnitude_db, UNITY_DB)
            for i in np.flatnonzero(above[:-1] != above[1:])]


def phase_crossovers(loop: LoopGain) -> list[Crossing]:
    """Every frequency where the unwrapped phase passes an odd multiple of 180 deg, lowest first."""
    turn = np.floor((loop.phase_deg - CROSSOVER_PHASE_DEG) / TURN_DEG)
    found = []
    for i in np.flatnonzero(turn[:-1] != turn[1:]):
        for k in range(int(min(turn[i], turn[i + 1])) + 1, int(max(turn[i], turn[i + 1])) + 1):
            found.append(_crossing(loop, i, loop.phase_deg, CROSSOVER_PHASE_DEG + TURN_DEG * k))
    return found


def _crossing(loop: LoopGain, i: int, curve: np.ndarray, level: float) -> Crossing:
    """Where curve meets level between rows i and i + 1, linear against log f."""
    share = (level - curve[i]) / (curve[i + 1] - curve[i])
    log_f = np.log10(loop.frequency_hz[i:i + 2])
    magnitude = loop.magnitude_db[i:i + 2]
    phase = loop.phase_deg[i:i + 2]
    return Crossing(frequency_hz=float(10.0 ** (log_f[0] + share * (log_f[1] - log_f[0]))),
                    magnitude_db=float(magnitude[0] + share * (magnitude[1] - magnitude[0])),
                    phase_deg=float(phase[0] + share * (phase[1] - phase[0])))


def figures(loop: LoopGain) -> dict[str, float]:
    """DC gain, unity-gain frequency and the worst phase and gain margins."""
    magnitude = loop.magnitude_db
    phase = loop.phase_deg
    highest = loop.frequency_hz[-1]

    # Refuse a loop without margins
    _check_sweep(loop)
    crossovers = phase_crossovers(loop)
    if not crossovers:
        raise ResponseError(f"the phase never reaches -180 deg within the sweep (it ends at "
                            f"{phase[-1]:.1f} deg at {highest:g} Hz): gain margin undecided")

    # Pick the worst margins
    unity = unity_crossings(loop)
    worst_phase = min(unity, key=lambda crossing: crossing.phase_margin_deg)
    worst_gain = min(crossovers, key=lambda crossing: crossing.gain_margin_db)
    return {
        "dc_gain_db": float(magnitude[0]),
        "ugf_khz": unity[0].frequency_hz * 1e-3,
        "pm_deg": worst_phase.phase_margin_deg,
        "gm_db": worst_gain.gain_margin_db,
        "phase_crossover_khz": worst_gain.frequency_hz * 1e-3,
    }


def _check_sweep(loop: LoopGain) -> None:
    """Refuse a loop without gain at the lowest frequency, or one the sweep leaves above unity."""
    magnitude = loop.magnitude_db
    phase = loop.phase_deg
    lowest, highest = loop.frequency_hz[0], loop.frequency_hz[-1]
    if magnitude[0] < UNITY_DB:
        raise ResponseError(f"|T| is {10 ** (magnitude[0] / 20):.4g} ({magnitude[0]:.3f} dB) at the "
                            f"lowest frequency {lowest:g} Hz, below 1: the loop has no gain")
    if abs(phase[0]) > DC_PHASE_LIMIT_DEG:
        raise ResponseError(f"phase of T is {phase[0]:.3f} deg at the lowest frequency {lowest:g} Hz, "
                            f"outside +-{DC_PHASE_LIMIT_DEG:g} deg: positive feedback at DC")
    if magnitude[-1] >= UNITY_DB:
        raise ResponseError(f"|T| is still {10 ** (magnitude[-1] / 20):.4g} at the highest frequency "
                            f"{highest:g} Hz: the sweep ends before unity gain")


def closed_loop_turns(loop: LoopGain) -> int:
    """Net turns of 1 + T about the origin from the lowest to the highest row, lines between rows."""
    path = 1.0 + loop.t
    swept = np.angle(path[1:] / path[:-1]).sum()
    direct = np.angle(path[-1]) - np.angle(path[0])
    return round((swept - direct) / (2.0 * np.pi))


def step_response(loop: LoopGain, duration_s: float) -> tuple[np.ndarray, np.ndarray, float]:
    """Step response of T/(1+T) from the rows of T: times up to duration_s, response, final value."""
    frequency = loop.frequency_hz
    log_f = np.log(frequency)

    # Stop the grid where |T| has fallen far below 1
    above = np.flatnonzero(loop.magnitude_db >= TAIL_DB)
    end = min(int(above[-1]) + 1, len(frequency) - 1)

    # Interpolate T onto a fine grid in ln f
    x = np.linspace(log_f[0], log_f[end], RESPONSE_POINTS)
    t = np.interp(x, log_f, loop.t.real) + 1j * np.interp(x, log_f, loop.t.imag)
    closed = (t / (1.0 + t)).real
    omega = 2.0 * np.pi * np.exp(x)
    final = float(closed[0])

    # Weigh the trapezoids in ln w
    weights = np.full(RESPONSE_POINTS, x[1] - x[0])
    weights[[0, -1]] /= 2.0
    weighted = weights * closed

    # Sum Re H sin(w t) over the grid
    # Each time is split into a start and an offset and sin(w t) is expanded by the angle-sum
    # rule, so sines are evaluated at 2 x TIME_BLOCK times only and the sum becomes two matrix
    # products, ten times faster than a sine for every time.
    step = duration_s / TIME_POINTS
    starts = step * (1.0 + TIME_BLOCK * np.arange(TIME_BLOCK))
    offsets = step * np.arange(TIME_BLOCK)
    at_start = np.outer(starts, omega)
    at_offset = np.outer(offsets, omega)
    total = ((np.sin(at_start) * weighted) @ np.cos(at_offset).T
             + (np.cos(at_start) * weighted) @ np.sin(at_offset).T).ravel()
    times = (starts[:, None] + offsets[None, :]).ravel()

    # Add the flat part below the first row
    below = final * sici(omega[0] * times)[0]
    return times, 2.0 / np.pi * (total + below), final


def overshoot_pct(response: np.ndarray, final: float) -> float:
    """Largest excursion of response above final, in percent of final, 0 within the resolution."""
    if not final > 0.0:
        raise ResponseError(f"the final value {final:g} of the step is not positive")
    overshoot = 100.0 * (float(np.max(response)) - final) / final
    return overshoot if overshoot >= OVERSHOOT_RESOLUTION_PCT else 0.0


def predicted_overshoot_pct(loop: LoopGain) -> float:
    """Overshoot of the closed loop's step response, predicted from the rows of T."""
    magnitude = loop.magnitude_db
    highest = loop.frequency_hz[-1]

    # Refuse a loop without a settled step response
    _check_sweep(loop)
    if magnitude[-1] > SWEEP_END_DB:
        raise ResponseError(f"|T| is still {magnitude[-1]:.2f} dB at the highest frequency "
                            f"{highest:g} Hz, above {SWEEP_END_DB:g} dB: the sweep ends too soon "
                            f"to predict the overshoot")
    on_minus_one = np.flatnonzero(loop.t == -1.0)
    if on_minus_one.size:
        raise ResponseError(f"T is -1 at {loop.frequency_hz[on_minus_one[0]]:g} Hz: the closed loop "
                            f"has a pole on the imaginary axis")
    turns = closed_loop_turns(loop)
    if turns:
        raise ResponseError(f"1 + T turns {abs(turns)} time{'s' if abs(turns) > 1 else ''} about "
                            f"the origin within the sweep: the closed loop is unstable and its step "
                            f"response has no overshoot to predict")

    # Find the peak within the settling window
    ugf_hz = unity_crossings(loop)[0].frequency_hz
    _, response, final = step_response(loop, SETTLING_SPANS / (2.0 * np.pi * ugf_hz))
    return overshoot_pct(response, final)


def with_predicted_overshoot(results: dict[str, float], loop: LoopGain, program: str,
                             path: str | Path) -> dict[str, float]:
    """The figures with the predicted overshoot added where the loop allows one."""
    # Keep the margins even when no step can be predicted, so that an unstable loop
    # fails its rows instead of voiding the run.
    try:
        results["predicted_overshoot_pct"] = predicted_overshoot_pct(loop)
    except ResponseError as error:
        print(f"{program}: note: no overshoot predicted for {path}: {error}", file=sys.stderr)
    return results


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m intratherm.analysis.stb",
        description="Loop-gain margins of the stb bench: DC gain, unity-gain frequency, "
                    "phase and gain margins, and the overshoot that T predicts for a step.")
    parser.add_argument("file", nargs="?", type=Path,
                        help=f"loop-gain file (default: $SIGNOFF_DIR/{DEFAULT_NAME})")
    parser.add_argument("--operating-point", type=Path,
                        help=f"operating-point file to check; without FILE it is "
                             f"$SIGNOFF_DIR/{OPERATING_POINT_NAME} and must exist")
    args = parser.parse_args(argv)
    try:
        path = args.file or run_file(DEFAULT_NAME, LoopGainFileError)
        operating_point = args.operating_point
        if args.file is None and operating_point is None:
            operating_point = run_file(OPERATING_POINT_NAME, LoopGainFileError)
        if operating_point is not None:
            check_operating_point(operating_point)
        loop = read_loop_gain(path)
    except LoopGainFileError as error:
        return fail("stb", str(error))
    try:
        results = figures(loop)
    except ResponseError as error:
        return fail("stb", f"{path}: {error}")

    return print_figures(with_predicted_overshoot(results, loop, "stb", path))


if __name__ == "__main__":
    sys.exit(main())
