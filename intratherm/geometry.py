"""The shared drawing vocabulary: boxes, rings, contact arrays and labels on gdstk cells.

Coordinates are in um and every corner is snapped to the manufacturing grid.  A box is
(x0, y0, x1, y1) with x0 < x1 and y0 < y1.
"""
from __future__ import annotations

import math

import gdstk

from . import tech
from .tech import Layer, on_grid

Box = tuple[float, float, float, float]


def box(cell: gdstk.Cell, layer: Layer, b: Box) -> None:
    x0, y0, x1, y1 = (on_grid(v) for v in b)
    if x1 <= x0 or y1 <= y0:
        raise ValueError(f"empty box {b} on {layer.name}")
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer.layer, datatype=layer.datatype))


def square(cx: float, cy: float, side: float) -> Box:
    return (cx - side / 2, cy - side / 2, cx + side / 2, cy + side / 2)


def grow(b: Box, by: float) -> Box:
    return (b[0] - by, b[1] - by, b[2] + by, b[3] + by)


def ring(cell: gdstk.Cell, layer: Layer, outer: Box, width: float) -> None:
    """A closed square ring drawn as four boxes that overlap at the corners."""
    x0, y0, x1, y1 = outer
    box(cell, layer, (x0, y0, x1, y0 + width))
    box(cell, layer, (x0, y1 - width, x1, y1))
    box(cell, layer, (x0, y0, x0 + width, y1))
    box(cell, layer, (x1 - width, y0, x1, y1))


def cut_count(length: float, cut: float, space: float) -> int:
    """How many cuts of size `cut` at spacing `space` fit in `length`."""
    return max(0, math.floor((length + space) / (cut + space) + 1e-9))


def cut_array(cell: gdstk.Cell, layer: Layer, region: Box, cut: float, space: float,
              enclosure: float) -> int:
    """Fill `region` with square cuts, `enclosure` inside its edges, centred; returns the count."""
    x0, y0, x1, y1 = region
    nx = cut_count(x1 - x0 - 2 * enclosure, cut, space)
    ny = cut_count(y1 - y0 - 2 * enclosure, cut, space)
    if nx == 0 or ny == 0:
        raise ValueError(f"no {layer.name} cut fits in {region} with enclosure {enclosure}")
    pitch = cut + space
    # Centre the array; snapping the start keeps each cut exactly `cut` wide.
    sx = on_grid((x0 + x1) / 2 - (nx * cut + (nx - 1) * space) / 2)
    sy = on_grid((y0 + y1) / 2 - (ny * cut + (ny - 1) * space) / 2)
    for i in range(nx):
        for j in range(ny):
            x = sx + i * pitch
            y = sy + j * pitch
            box(cell, layer, (x, y, x + cut, y + cut))
    return nx * ny


def ring_cuts(cell: gdstk.Cell, layer: Layer, outer: Box, width: float, cut: float,
              space: float, corner_keepout: float) -> int:
    """A row of cuts along the centre line of each side of a ring, clear of the corners."""
    x0, y0, x1, y1 = outer
    half = width / 2
    count = 0
    for bx in (
        (x0 + corner_keepout, y0 + half - cut / 2, x1 - corner_keepout, y0 + half + cut / 2),
        (x0 + corner_keepout, y1 - half - cut / 2, x1 - corner_keepout, y1 - half + cut / 2),
        (x0 + half - cut / 2, y0 + corner_keepout, x0 + half + cut / 2, y1 - corner_keepout),
        (x1 - half - cut / 2, y0 + corner_keepout, x1 - half + cut / 2, y1 - corner_keepout),
    ):
        count += cut_array(cell, layer, bx, cut, space, 0.0)
    return count


def label(cell: gdstk.Cell, metal: Layer, text: str, x: float, y: float) -> None:
    """A port label on the label purpose of `metal`, at a point that lies on the metal."""
    lab = tech.LABEL_OF[metal]
    cell.add(gdstk.Label(text, (on_grid(x), on_grid(y)), layer=lab.layer, texttype=lab.datatype))
