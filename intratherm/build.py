"""GDS view of every cell."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path
from typing import Callable

import gdstk

from . import magic, tech
from .frontend import frontend
from .primitives.amplifier import bias_amp
from .primitives.heater import heater
from .primitives.mim import mim_array
from .primitives.mirror import pfet_mirror
from .primitives.pnp import bias_pnp, pnp_array
from .primitives.resistor import rb_segments
from .primitives.switch import dem_switch

GENERATORS: dict[str, Callable[[], gdstk.Cell]] = {
    "pnp_array": pnp_array,
    "bias_pnp": bias_pnp,
    "rb_segments": rb_segments,
    "heater": heater,
    "pfet_mirror": pfet_mirror,
    "dem_switch": dem_switch,
    "bias_amp": bias_amp,
    "mim_array": mim_array,
    "frontend": frontend,
}


def write_gds(top: gdstk.Cell, path: Path) -> Path:
    library = gdstk.Library(name=top.name, unit=1e-6, precision=tech.DBU * 1e-6)
    library.add(top, *top.dependencies(True))
    path.parent.mkdir(parents=True, exist_ok=True)

    # Write, then rename into place
    partial = path.with_suffix(".gds.part")
    library.write_gds(partial)
    partial.replace(path)
    return path


def build(names: list[str], out: Path) -> list[Path]:
    """Build the named cells; a cell is generated whole before its file is written."""
    tech.kit_root()
    unknown = [name for name in names if name not in GENERATORS]
    if unknown:
        raise KeyError(f"no generator for {', '.join(unknown)}; known: {', '.join(GENERATORS)}")
    return [write_gds(GENERATORS[name](), out / f"{name}.gds") for name in names]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m intratherm.build",
                                     description="Write the GDS view of every cell.")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    parser.add_argument("--out", type=Path, default=Path("build/gds"),
                        help="folder for the GDS files (default: build/gds)")
    args = parser.parse_args(argv)
    try:
        for path in build(args.cells or list(GENERATORS), args.out):
            print(f"wrote {path}")
    except (KeyError, ValueError, tech.KitError, magic.MagicError) as err:
        print(f"build: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
