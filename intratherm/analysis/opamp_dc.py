"""Worst figures of the opamp_dc bench."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import numpy as np

from .command import fail, print_figures, read_columns, run_file

DEFAULT_NAME = "common_mode.txt"
COLUMNS = ("cm_mv", "offset_uv", "gain_db", "tail_margin_mv", "pair_a_margin_mv",
           "pair_b_margin_mv")


class CommonModeFileError(Exception):
    """The common-mode file is missing, unreadable or incomplete."""


def read_common_modes(path: str | Path) -> dict[str, np.ndarray]:
    """One array a column, one entry a common mode, or CommonModeFileError naming the problem."""
    path = Path(path)
    numbers, table = read_columns(path, COLUMNS, CommonModeFileError)
    if not numbers:
        raise CommonModeFileError(f"{path}: no common mode, the file has its header only")
    levels = table[:, 0]
    for row in range(1, len(numbers)):
        if not levels[row] > levels[row - 1]:
            raise CommonModeFileError(f"{path}: line {numbers[row]}: common mode "
                                      f"{levels[row]:g} mV does not exceed the previous "
                                      f"{levels[row - 1]:g} mV")
    return {name: table[:, column] for column, name in enumerate(COLUMNS)}


def figures(columns: dict[str, np.ndarray]) -> dict[str, float]:
    """Each common mode's input-pair margin, then the worst of each figure and where it lies."""
    levels = columns["cm_mv"]
    pair = np.minimum(columns["pair_a_margin_mv"], columns["pair_b_margin_mv"])
    results = {f"pair_margin_{level:.0f}_mv": float(margin) for level, margin in zip(levels, pair)}

    # Pick the worst over the common mode
    offsets = columns["offset_uv"]
    worst_offset = int(np.argmax(np.abs(offsets)))
    least_gain = int(np.argmin(columns["gain_db"]))
    least_tail = int(np.argmin(columns["tail_margin_mv"]))
    least_pair = int(np.argmin(pair))
    results.update({
        "offset_worst_uv": float(offsets[worst_offset]),
        "offset_worst_cm_mv": float(levels[worst_offset]),
        "gain_least_db": float(columns["gain_db"][least_gain]),
        "gain_least_cm_mv": float(levels[least_gain]),
        "tail_margin_least_mv": float(columns["tail_margin_mv"][least_tail]),
        "tail_margin_least_cm_mv": float(levels[least_tail]),
        "pair_margin_least_mv": float(pair[least_pair]),
        "pair_margin_least_cm_mv": float(levels[least_pair]),
    })
    return results


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m intratherm.analysis.opamp_dc",
        description="Worst offset, gain and headroom of the opamp_dc bench over the common mode.")
    parser.add_argument("file", nargs="?", type=Path,
                        help=f"common-mode file (default: $SIGNOFF_DIR/{DEFAULT_NAME})")
    args = parser.parse_args(argv)
    try:
        path = args.file or run_file(DEFAULT_NAME, CommonModeFileError)
        columns = read_common_modes(path)
    except CommonModeFileError as error:
        return fail("opamp_dc", str(error))
    return print_figures(figures(columns))


if __name__ == "__main__":
    sys.exit(main())
