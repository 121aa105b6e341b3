"""Closed guard-ring check: one loop of p+ substrate tap must hold every PNP unit.

Rule
    The merged p+ tap (tap AND psdm) must contain one connected polygon whose holes hold
    every PNP unit (each shape on the pnp marker layer).  Collector strips shared between
    units make a mesh with one hole per unit; the outer loop of the mesh is the guard ring.
    A unit is held by a hole when its marker, less the p+ tap it overlaps, lies wholly
    inside that hole.  Taking the tap off first lets one test serve both ways of drawing
    a unit: a marker inside its collector ring, and a marker drawn over its own collector
    ring as the kit's PNP cells draw it.

Fails when
    a ring has a gap (one grid step is enough: the hole opens and is no longer a hole),
    the outer loop is missing, tap pieces meet only at a corner (no width there, so no
    loop), a unit sits outside the ring, the units are held by holes of two separate
    polygons (two rings are not one closed loop), or tap and psdm do not overlap at all.
    The polygon that holds the most units is taken as the guard ring (on a tie, the one
    whose bounding box is lowest-left); the units it does not hold are reported by their
    bounding-box centres in um.

Cannot run (RingCheckError, never a pass)
    a missing file, a file that is not GDS, no top cell or several without a cell
    named, a named cell that is absent, and a layer with no shape in the cell.

The cell is flattened through a recursive shape iterator, so units placed as instances
or arrays are checked as drawn.

Usage: python -m intratherm.checks.ring GDS [--cell NAME]
    exit 0  ring: PASS guard ring closed around N of N PNPs
    exit 1  ring: FAIL guard ring does not enclose K of N PNPs: (x, y) ...
    exit 2  ring: ERROR <why the check could not run>
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from intratherm.tech import PNPID, PSDM, TAP, Layer

# A GDSII stream opens with its HEADER record: length 6, record type 0x00, 2-byte integer.
GDS_HEADER = b"\x00\x06\x00\x02"


class RingCheckError(Exception):
    """The check could not run: its input is missing, unreadable or incomplete."""


@dataclass(frozen=True)
class RingResult:
    ok: bool
    enclosed: int
    total: int
    message: str


def check_ring(gds_path: str | Path, cell_name: str | None = None) -> RingResult:
    """Check that one closed loop of p+ tap holds every PNP unit of the cell."""
    layout = _read_gds(Path(gds_path))
    cell = _cell_to_check(layout, cell_name)
    tap, psdm, markers = (_flat_region(layout, cell, layer) for layer in (TAP, PSDM, PNPID))

    # Merged here, not by the AND (which can hand back overlapping pieces), and with
    # minimum coherence: tap that meets only at a corner has no width there and does
    # not close a loop.
    p_tap = (tap & psdm).merged(True, 0)
    # each() yields the markers as drawn, not merged: one shape per unit, even where the
    # markers of neighbours overlap on a shared collector strip.
    units = list(markers.each())
    loops = sorted(p_tap.each(), key=lambda loop: (loop.bbox().left, loop.bbox().bottom))
    holes_of = [[kdb.Polygon(list(loop.each_point_hole(n))) for n in range(loop.holes())]
                for loop in loops]

    held_by = [_loops_holding(unit, p_tap, holes_of) for unit in units]
    held_counts = [sum(index in loops_of_unit for loops_of_unit in held_by)
                   for index in range(len(loops))]
    # max keeps the first of equals: the lowest-left loop, as the loops are sorted.
    guard = max(range(len(loops)), key=held_counts.__getitem__, default=None)
    loose = [unit for unit, loops_of_unit in zip(units, held_by) if guard not in loops_of_unit]

    total = len(units)
    enclosed = total - len(loose)
    if not loose:
        return RingResult(True, enclosed, total, f"guard ring closed around {total} of {total} PNPs")
    centres = sorted((centre.x, centre.y) for centre in
                     (unit.bbox().to_dtype(layout.dbu).center() for unit in loose))
    message = (f"guard ring does not enclose {len(loose)} of {total} PNPs: "
               + " ".join(f"({x:.3f}, {y:.3f})" for x, y in centres))
    if not loops:
        message += f"; no p+ tap: {_named(TAP)} AND {_named(PSDM)} is empty"
    return RingResult(False, enclosed, total, message)


def _loops_holding(unit: kdb.Polygon, p_tap: kdb.Region,
                   holes_of: list[list[kdb.Polygon]]) -> set[int]:
    """Indices of the p+ tap polygons with a hole that wholly holds this unit."""
    rest = kdb.Region(unit) - p_tap
    if rest.is_empty():
        return set()
    rest_box = rest.bbox()
    return {index for index, holes in enumerate(holes_of)
            if any(rest_box.inside(hole.bbox()) and (rest - kdb.Region(hole)).is_empty()
                   for hole in holes)}


def _named(layer: Layer) -> str:
    return f"{layer.name} ({layer.layer}/{layer.datatype})"


def _read_gds(path: Path) -> kdb.Layout:
    if not path.is_file():
        raise RingCheckError(f"GDS file not found: {path}")
    with path.open("rb") as stream:
        header = stream.read(len(GDS_HEADER))
    # KLayout reads other formats too; the check is for GDS and says so.
    if header != GDS_HEADER:
        raise RingCheckError(f"{path} is not a GDS file: it does not open with a GDSII HEADER record")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingCheckError(f"{path} could not be read as GDS: {error}") from error
    return layout


def _cell_to_check(layout: kdb.Layout, cell_name: str | None) -> kdb.Cell:
    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RingCheckError(f"cell {cell_name!r} is not in the layout")
        return cell
    tops = layout.top_cells()
    if not tops:
        raise RingCheckError("the layout has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise RingCheckError(f"the layout has {len(tops)} top cells ({names}): name one with --cell")
    return tops[0]


def _flat_region(layout: kdb.Layout, cell: kdb.Cell, layer: Layer) -> kdb.Region:
    index = layout.find_layer(layer.layer, layer.datatype)
    region = kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index))
    if region.is_empty():
        raise RingCheckError(f"layer {_named(layer)} has no shape in cell {cell.name!r}")
    return region


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m intratherm.checks.ring",
        description="Check that one closed p+ tap guard ring holds every PNP unit.")
    parser.add_argument("gds", type=Path, help="GDS file to check")
    parser.add_argument("--cell", help="cell to check (default: the single top cell)")
    args = parser.parse_args(argv)
    try:
        result = check_ring(args.gds, args.cell)
    except RingCheckError as error:
        print(f"ring: ERROR {error}")
        return 2
    print(f"ring: {'PASS' if result.ok else 'FAIL'} {result.message}")
    return 0 if result.ok else 1


if __name__ == "__main__":
    sys.exit(main())
