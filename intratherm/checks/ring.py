"""Closed guard-ring check."""
from __future__ import annotations

import argparse
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from intratherm.gds import read_gds
from intratherm.tech import PNPID, PSDM, TAP, Layer

EXIT_PASS, EXIT_FAIL, EXIT_ERROR = 0, 1, 2


class RingCheckError(Exception):
    """The check could not run: its input is missing, unreadable or incomplete."""


@dataclass(frozen=True)
class RingResult:
    ok: bool
    enclosed: int
    total: int
    message: str


def check_ring(gds_path: str | Path, cell_name: str | None = None) -> RingResult:
    """Check that p+ tap closes around every PNP unit of the cell.

    A unit is a shape on the pnp marker layer, and a hole of a p+ tap polygon holds it when
    the marker, less the p+ tap it overlaps, lies wholly inside that hole. The marker may
    thus cover its own collector ring up to the ring's outer edge, as the kit's PNP cells
    draw it, but no further. The polygon that holds the most units is the guard ring and
    must hold every unit. Each unit must also sit in a hole of its own, so that a gap in a
    collector strip between two units fails like a gap in the outer ring.
    """
    layout = read_gds(Path(gds_path), RingCheckError)
    cell = _cell_to_check(layout, cell_name)
    tap, psdm, markers = (_flat_region(layout, cell, layer) for layer in (TAP, PSDM, PNPID))

    # Merge with minimum coherence, so that tap meeting only at a corner closes no loop.
    # The AND alone can hand back overlapping pieces.
    p_tap = (tap & psdm).merged(True, 0)

    # Take markers as drawn, not merged: one shape per unit, even where neighbours'
    # markers overlap on a shared collector strip.
    units = list(markers.each())

    # Find the holes that hold each unit
    loops = sorted(p_tap.each(), key=lambda loop: (loop.bbox().left, loop.bbox().bottom))
    holes_of = [[kdb.Polygon(list(loop.each_point_hole(n))) for n in range(loop.holes())]
                for loop in loops]
    held_by = [_holes_holding(unit, p_tap, holes_of) for unit in units]

    # Pick the guard ring. max keeps the first of equals, and the loops are sorted, so a
    # tie goes to the leftmost loop, then to the lowest.
    held_counts = [sum(any(loop == index for loop, _ in holes) for holes in held_by)
                   for index in range(len(loops))]
    guard = max(range(len(loops)), key=held_counts.__getitem__, default=None)

    # Find loose units and units without a hole of their own
    units_in_hole = Counter(hole for holes in held_by for hole in holes)
    loose, shared = [], []
    for unit, holes in zip(units, held_by):
        if not any(loop == guard for loop, _ in holes):
            loose.append(unit)
        elif not any(units_in_hole[hole] == 1 for hole in holes):
            shared.append(unit)

    total = len(units)
    enclosed = total - len(loose) - len(shared)
    if enclosed == total:
        return RingResult(True, enclosed, total,
                          f"guard ring closed around {total} of {total} PNPs")
    problems = []
    if loose:
        problems.append(f"guard ring does not enclose {len(loose)} of {total} PNPs: "
                        + _centres(layout, loose))
    if shared:
        problems.append(f"collector strips do not close around {len(shared)} of {total} PNPs: "
                        + _centres(layout, shared))
    if not loops:
        problems.append(f"no p+ tap: {_named(TAP)} AND {_named(PSDM)} is empty")
    return RingResult(False, enclosed, total, "; ".join(problems))


def _holes_holding(unit: kdb.Polygon, p_tap: kdb.Region,
                   holes_of: list[list[kdb.Polygon]]) -> set[tuple[int, int]]:
    """(polygon, hole) indices of every p+ tap hole that wholly holds this unit."""
    rest = kdb.Region(unit) - p_tap
    if rest.is_empty():
        return set()
    rest_box = rest.bbox()
    return {(index, number) for index, holes in enumerate(holes_of)
            for number, hole in enumerate(holes)
            if rest_box.inside(hole.bbox()) and (rest - kdb.Region(hole)).is_empty()}


def _centres(layout: kdb.Layout, units: list[kdb.Polygon]) -> str:
    """Bounding-box centres of units in um, sorted."""
    centres = sorted((centre.x, centre.y) for centre in
                     (unit.bbox().to_dtype(layout.dbu).center() for unit in units))
    return " ".join(f"({x:.3f}, {y:.3f})" for x, y in centres)


def _named(layer: Layer) -> str:
    return f"{layer.name} ({layer.layer}/{layer.datatype})"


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
    """Every shape of a layer in the cell and below it, so that instances are checked as drawn."""
    index = layout.find_layer(layer.layer, layer.datatype)
    region = kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index))
    if region.is_empty():
        raise RingCheckError(f"layer {_named(layer)} has no shape in cell {cell.name!r}")
    return region


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m intratherm.checks.ring",
        description="Check that a closed p+ tap guard ring holds every PNP unit and that "
                    "the collector strips close around each unit.",
        epilog=f"Exit status {EXIT_PASS} on PASS, {EXIT_FAIL} on FAIL, {EXIT_ERROR} when "
               "the check cannot run.")
    parser.add_argument("gds", type=Path, help="GDS file to check")
    parser.add_argument("--cell", help="cell to check (default: the single top cell)")
    args = parser.parse_args(argv)
    try:
        result = check_ring(args.gds, args.cell)
    except RingCheckError as error:
        print(f"ring: ERROR {error}")
        return EXIT_ERROR
    print(f"ring: {'PASS' if result.ok else 'FAIL'} {result.message}")
    return EXIT_PASS if result.ok else EXIT_FAIL


if __name__ == "__main__":
    sys.exit(main())
