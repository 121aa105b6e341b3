"""Bench post-processing commands."""
from __future__ import annotations

import math
import os
import sys
from pathlib import Path

import numpy as np


def run_file(name: str, missing: type[Exception]) -> Path:
    """The bench's file in the run folder that signoff names in SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise missing("no FILE given and SIGNOFF_DIR is not set")
    return Path(folder) / name


def fail(program: str, message: str) -> int:
    print(f"{program}: ERROR {message}", file=sys.stderr)
    return 1


def print_figures(results: dict[str, float]) -> int:
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


def read_columns(path: Path, wanted: tuple[str, ...],
                 error: type[Exception]) -> tuple[list[int], np.ndarray]:
    """Line numbers and values of the wanted columns of a bench's text table.

    The first line that is not blank names the columns, each later line is a row, and
    columns not wanted are ignored. Raises error naming the first problem.
    """
    try:
        text = path.read_bytes().decode("utf-8")
    except OSError as problem:
        raise error(f"{path}: cannot read: {problem.strerror}") from problem
    except UnicodeDecodeError as problem:
        raise error(f"{path}: not a text file") from problem
    if "\0" in text:
        raise error(f"{path}: not a text file")

    # Split into fields, skipping blank lines
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise error(f"{path}: empty file")

    # Find the columns
    (header_line, header), rows = lines[0], lines[1:]
    if all(_is_number(field) for field in header):
        raise error(f"{path}: line {header_line}: no header line, the file begins with numbers")
    repeated = sorted({name for name in header if header.count(name) > 1})
    if repeated:
        raise error(f"{path}: line {header_line}: repeated column {', '.join(repeated)}")
    missing = [name for name in wanted if name not in header]
    if missing:
        raise error(f"{path}: line {header_line}: missing column {', '.join(missing)}")
    indices = [header.index(name) for name in wanted]

    # Read every row
    table = np.empty((len(rows), len(wanted)))
    for row, (number, fields) in enumerate(rows):
        if len(fields) != len(header):
            raise error(f"{path}: line {number}: {len(fields)} fields, "
                        f"the header has {len(header)}")
        for column, index in enumerate(indices):
            where = f"{path}: line {number}: {header[index]}"
            try:
                value = float(fields[index])
            except ValueError:
                raise error(f"{where}: {fields[index]!r} is not a number") from None
            if not math.isfinite(value):
                raise error(f"{where}: {fields[index]!r} is not a finite number")
            table[row, column] = value
    return [number for number, _ in rows], table


def _is_number(field: str) -> bool:
    try:
        float(field)
    except ValueError:
        return False
    return True
