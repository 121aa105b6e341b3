"""GDS files."""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

# A GDSII stream opens with its HEADER record: length 6, record type 0x00, 2-byte integer
GDS_HEADER = b"\x00\x06\x00\x02"


def read_gds(path: Path, error: type[Exception]) -> kdb.Layout:
    """A GDS file read with klayout.db; raises `error` naming the first problem."""
    if not path.is_file():
        raise error(f"GDS file not found: {path}")

    # Refuse other formats, which KLayout would read as well
    with path.open("rb") as stream:
        header = stream.read(len(GDS_HEADER))
    if header != GDS_HEADER:
        raise error(f"{path} is not a GDS file: it does not open with a GDSII HEADER record")

    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise error(f"{path} could not be read as GDS: {problem}") from problem
    return layout
