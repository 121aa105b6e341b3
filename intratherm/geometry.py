"""Boxes, rings, cuts and labels."""
from __future__ import annotations

import math

import gdstk

from . import tech
from .tech import Layer, on_grid

# Corners (x0, y0, x1, y1) in um, x0 < x1 and y0 < y1
Box = tuple[float, float, float, float]


def box(cell: gdstk.Cell, layer: Layer, corners: Box) -> None:
    """A rectangle with every corner snapped to the manufacturing grid."""
    x0, y0, x1, y1 = (on_grid(value) for value in corners)
    if x1 <= x0 or y1 <= y0:
        raise ValueError(f"empty box {corners} on {layer.name}")
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer.layer, datatype=layer.datatype))


def outline(shape: gdstk.Polygon | gdstk.Cell) -> Box:
    """The bounding box of a polygon or cell, snapped to the manufacturing grid."""
    (x0, y0), (x1, y1) = shape.bounding_box()
    return (on_grid(x0), on_grid(y0), on_grid(x1), on_grid(y1))


def hull(boxes: list[Box]) -> Box:
    """The least box that holds every box given."""
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes),
            max(b[3] for b in boxes))


def square(cx: float, cy: float, side: float) -> Box:
    return (cx - side / 2, cy - side / 2, cx + side / 2, cy + side / 2)


def grow(corners: Box, by: float) -> Box:
    return (corners[0] - by, corners[1] - by, corners[2] + by, corners[3] + by)


def ring(cell: gdstk.Cell, layer: Layer, outer: Box, width: float) -> None:
    """A closed square ring drawn as four boxes that overlap at the corners."""
    x0, y0, x1, y1 = outer
    box(cell, layer, (x0, y0, x1, y0 + width))
    box(cell, layer, (x0, y1 - width, x1, y1))
    box(cell, layer, (x0, y0, x0 + width, y1))
    box(cell, layer, (x1 - width, y0, x1, y1))


def cut_count(length: float, cut: float, space: float) -> int:
    """How many cuts of size `cut` at spacing `space` fit in `length`."""
    # The small margin keeps a row that fits exactly from losing a cut to rounding.
    return max(0, math.floor((length + space) / (cut + space) + 1e-9))


def cut_array(cell: gdstk.Cell, layer: Layer, region: Box, cut: float, space: float,
              enclosure: float) -> int:
    """Fill `region` with square cuts, `enclosure` inside its edges, centred; returns the count."""
    x0, y0, x1, y1 = region
    columns = cut_count(x1 - x0 - 2 * enclosure, cut, space)
    rows = cut_count(y1 - y0 - 2 * enclosure, cut, space)
    if columns == 0 or rows == 0:
        raise ValueError(f"no {layer.name} cut fits in {region} with enclosure {enclosure}")
    pitch = cut + space

    # Snap the first cut, not each one, so that every cut stays `cut` wide.
    start_x = on_grid((x0 + x1) / 2 - (columns * cut + (columns - 1) * space) / 2)
    start_y = on_grid((y0 + y1) / 2 - (rows * cut + (rows - 1) * space) / 2)
    for i in range(columns):
        for j in range(rows):
            x = start_x + i * pitch
            y = start_y + j * pitch
            box(cell, layer, (x, y, x + cut, y + cut))
    return columns * rows


def ring_cuts(cell: gdstk.Cell, layer: Layer, outer: Box, width: float, cut: float,
              space: float, corner_keepout: float) -> int:
    """A row of cuts along the centre line of each side of a ring, clear of the corners."""
    x0, y0, x1, y1 = outer
    half = width / 2
    count = 0
    for side in (
        (x0 + corner_keepout, y0 + half - cut / 2, x1 - corner_keepout, y0 + half + cut / 2),
        (x0 + corner_keepout, y1 - half - cut / 2, x1 - corner_keepout, y1 - half + cut / 2),
        (x0 + half - cut / 2, y0 + corner_keepout, x0 + half + cut / 2, y1 - corner_keepout),
        (x1 - half - cut / 2, y0 + corner_keepout, x1 - half + cut / 2, y1 - corner_keepout),
    ):
        count += cut_array(cell, layer, side, cut, space, 0.0)
    return count


def label(cell: gdstk.Cell, metal: Layer, text: str, x: float, y: float) -> None:
    """A port label on the label purpose of `metal`, at a point that lies on the metal."""
    label_layer = tech.LABEL_OF[metal]
    cell.add(gdstk.Label(text, (on_grid(x), on_grid(y)), layer=label_layer.layer,
                         texttype=label_layer.datatype))


# Cut, enclosure and upper metal of each step up from a metal
VIA_STEPS = {
    tech.LI.name: (tech.MCON, tech.MCON_W, tech.MCON_SPACE, 0.0, tech.MET1_ENC_MCON, tech.MET1),
    tech.MET1.name: (tech.VIA1, tech.VIA1_W, tech.VIA1_SPACE, tech.MET1_ENC_VIA1,
                     tech.MET2_ENC_VIA1, tech.MET2),
    tech.MET2.name: (tech.VIA2, tech.VIA2_W, tech.VIA2_SPACE, tech.MET2_ENC_VIA2,
                     tech.MET3_ENC_VIA2, tech.MET3),
    tech.MET3.name: (tech.VIA3, tech.VIA3_W, tech.VIA3_SPACE, tech.MET3_ENC_VIA3,
                     tech.MET4_ENC_VIA3, tech.MET4),
}
METAL_ORDER = [tech.LI, tech.MET1, tech.MET2, tech.MET3, tech.MET4]


def via(cell: gdstk.Cell, lower: Layer, upper: Layer, region: Box) -> int:
    """Cuts from `lower` up to `upper` in `region`, with each metal between them covering it.

    The region is grown where it is too small for one cut with its enclosures.
    """
    start, stop = METAL_ORDER.index(lower), METAL_ORDER.index(upper)
    if stop <= start:
        raise ValueError(f"no via from {lower.name} up to {upper.name}")
    count = 0
    for metal in METAL_ORDER[start:stop]:
        cut_layer, cut, space, lower_enclosure, upper_enclosure, above = VIA_STEPS[metal.name]
        enclosure = max(lower_enclosure, upper_enclosure)
        least = max(cut + 2 * enclosure, math.sqrt(tech.METAL_AREA[metal.name]),
                    math.sqrt(tech.METAL_AREA[above.name]))
        x0, y0, x1, y1 = (on_grid(value) for value in region)
        if x1 - x0 < least:
            x0 = on_grid((x0 + x1) / 2 - least / 2)
            x1 = on_grid(x0 + least)
        if y1 - y0 < least:
            y0 = on_grid((y0 + y1) / 2 - least / 2)
            y1 = on_grid(y0 + least)
        grown = (x0, y0, x1, y1)
        box(cell, metal, grown)
        box(cell, above, grown)
        count += cut_array(cell, cut_layer, grown, cut, space, enclosure)
    return count


def tap(cell: gdstk.Cell, corners: Box, implant: Layer) -> None:
    """A tap strip contacted up to met1: n+ in an n-well (NSDM) or p+ in the substrate (PSDM).

    The caller draws the n-well around an n+ tap.
    """
    box(cell, tech.TAP, corners)
    box(cell, implant, grow(corners, tech.SDM_ENC_DIFF))
    cut_array(cell, tech.LICON, corners, tech.LICON_W, tech.LICON_SPACE, tech.TAP_ENC_LICON)
    box(cell, tech.LI, corners)
    via(cell, tech.LI, tech.MET1, corners)


def transform(corners: Box, origin: tuple[float, float], rotation: int = 0,
              x_reflection: bool = False) -> Box:
    """A box moved as gdstk moves a reference: reflected about x, turned by quarter turns, shifted."""
    points = [(corners[0], corners[1]), (corners[2], corners[3])]
    if x_reflection:
        points = [(x, -y) for x, y in points]
    for _ in range(rotation % 4):
        points = [(-y, x) for x, y in points]
    xs = [x + origin[0] for x, _ in points]
    ys = [y + origin[1] for _, y in points]
    return (on_grid(min(xs)), on_grid(min(ys)), on_grid(max(xs)), on_grid(max(ys)))
