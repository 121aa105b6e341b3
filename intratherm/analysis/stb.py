"""Loop-gain margins of the stb bench."""
from __future__ import annotations

import argparse
import math
import os
import sys
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

import numpy as np

FREQUENCY_COLUMN = "frequency"
REAL_COLUMN = "t_re"
IMAGINARY_COLUMN = "t_im"
COLUMNS = (FREQUENCY_COLUMN, REAL_COLUMN, IMAGINARY_COLUMN)
DEFAULT_NAME = "loop_gain.txt"

MIN_ROWS = 10
UNITY_DB = 0.0
DC_PHASE_LIMIT_DEG = 90.0
# The gain margin is read wherever T lies on the negative real axis, so every odd multiple
# of 180 deg counts: -180, -540, ... and, for a phase that leads, +180.
CROSSOVER_PHASE_DEG = 180.0
TURN_DEG = 360.0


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
        return 180.0 + self.phase_deg

    @property
    def gain_margin_db(self) -> float:
        return -self.magnitude_db


def read_loop_gain(path: str | Path) -> LoopGain:
    """Read the bench's wrdata file, or raise LoopGainFileError naming the first problem."""
    path = Path(path)
    try:
        text = path.read_bytes().decode("utf-8")
    except OSError as error:
        raise LoopGainFileError(f"{path}: cannot read: {error.strerror}") from error
    except UnicodeDecodeError as error:
        raise LoopGainFileError(f"{path}: not a text file") from error
    if "\0" in text:
        raise LoopGainFileError(f"{path}: not a text file")

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise LoopGainFileError(f"{path}: empty file")

    # Check the header
    (header_line, header), rows = lines[0], lines[1:]
    if all(_is_number(field) for field in header):
        raise LoopGainFileError(f"{path}: line {header_line}: no header line, "
                                f"the file begins with numbers")
    repeated = sorted({name for name in header if header.count(name) > 1})
    if repeated:
        raise LoopGainFileError(f"{path}: line {header_line}: repeated column {', '.join(repeated)}")
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise LoopGainFileError(f"{path}: line {header_line}: missing column {', '.join(missing)}")
    indices = [header.index(name) for name in COLUMNS]

    # Read the rows
    table = np.empty((len(rows), len(COLUMNS)))
    for row, (number, fields) in enumerate(rows):
        if len(fields) != len(header):
            raise LoopGainFileError(f"{path}: line {number}: {len(fields)} fields, "
                                    f"the header has {len(header)}")
        for column, index in enumerate(indices):
            table[row, column] = _finite(fields[index], f"{path}: line {number}: {header[index]}")

    # Check the frequencies and T
    if len(rows) < MIN_ROWS:
        raise LoopGainFileError(f"{path}: {len(rows)} rows, at least {MIN_ROWS} needed")
    frequency = table[:, 0]
    for row, (number, _) in enumerate(rows):
        if not frequency[row] > 0.0:
            raise LoopGainFileError(f"{path}: line {number}: frequency {frequency[row]:g} Hz "
                                    f"is not positive")
        if row and not frequency[row] > frequency[row - 1]:
            raise LoopGainFileError(f"{path}: line {number}: frequency {frequency[row]:g} Hz "
                                    f"does not exceed the previous {frequency[row - 1]:g} Hz")
        if table[row, 1] == 0.0 and table[row, 2] == 0.0:
            raise LoopGainFileError(f"{path}: line {number}: T is zero, so it has no phase")
    return LoopGain(frequency_hz=frequency, t=table[:, 1] + 1j * table[:, 2])


def _is_number(field: str) -> bool:
    try:
        float(field)
    except ValueError:
        return False
    return True


def _finite(field: str, where: str) -> float:
    try:
        value = float(field)
    except ValueError:
        raise LoopGainFileError(f"{where}: {field!r} is not a number") from None
    if not math.isfinite(value):
        raise LoopGainFileError(f"{where}: {field!r} is not a finite number")
    return value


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
    lowest, highest = loop.frequency_hz[0], loop.frequency_hz[-1]

    # Refuse a loop without margins
    if magnitude[0] < UNITY_DB:
        raise ResponseError(f"|T| is {10 ** (magnitude[0] / 20):.4g} ({magnitude[0]:.3f} dB) at the "
                            f"lowest frequency {lowest:g} Hz, below 1: the loop has no gain")
    if abs(phase[0]) > DC_PHASE_LIMIT_DEG:
        raise ResponseError(f"phase of T is {phase[0]:.3f} deg at the lowest frequency {lowest:g} Hz, "
                            f"outside +-{DC_PHASE_LIMIT_DEG:g} deg: positive feedback at DC")
    if magnitude[-1] >= UNITY_DB:
        raise ResponseError(f"|T| is still {10 ** (magnitude[-1] / 20):.4g} at the highest frequency "
                            f"{highest:g} Hz: the sweep ends before unity gain")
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


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m intratherm.analysis.stb",
        description="Loop-gain margins of the stb bench: DC gain, unity-gain frequency, "
                    "phase and gain margins.")
    parser.add_argument("file", nargs="?", type=Path,
                        help=f"loop-gain file (default: $SIGNOFF_DIR/{DEFAULT_NAME})")
    args = parser.parse_args(argv)
    try:
        path = args.file or _default_file()
        loop = read_loop_gain(path)
    except LoopGainFileError as error:
        return _error(str(error))
    try:
        results = figures(loop)
    except ResponseError as error:
        return _error(f"{path}: {error}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


def _error(message: str) -> int:
    print(f"stb: ERROR {message}", file=sys.stderr)
    return 1


def _default_file() -> Path:
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise LoopGainFileError("no FILE given and SIGNOFF_DIR is not set")
    return Path(folder) / DEFAULT_NAME


if __name__ == "__main__":
    sys.exit(main())
