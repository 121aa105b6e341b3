"""Rb segments around the PNP array."""
from __future__ import annotations

import math
from numbers import Real

import gdstk

from .. import magic, tech
from ..geometry import Box, box, cut_array, grow, label, outline, ring, ring_cuts
from ..tech import on_grid
from .pnp import pnp_array

# Widths at which Magic extracts res_xhigh_po as a device, in um
XHIGH_PO_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
XHIGH_PO = "sky130_fd_pr__res_xhigh_po"

WIDTH = 0.69
LENGTH = 10.5
SEGMENTS = 4


MIN_LENGTH = 0.50           # lmin of the kit's generator
LENGTH_STEP = 0.01          # keeps both ends of a centred segment on the grid
OPENING_STEP = 0.01         # keeps the segments' centre lines on the grid
ARRAY_CLEARANCE = 0.5       # default gap from the array's implant to the segments' URPM
RING_CLEARANCE = 0.5        # from the segments' URPM to the substrate ring's tap
RING_WIDTH = tech.LICON_W + 2 * tech.TAP_ENC_LICON


def device_name(width: float) -> str:
    return f"{XHIGH_PO}_{width:.2f}".replace(".", "p")


def rb_segments(opening: float | None = None, width: float = WIDTH, length: float = LENGTH,
                segments: int = SEGMENTS) -> gdstk.Cell:
    """Rb as res_xhigh_po segments in series from RT to RB, with the substrate (VSS) as body.

    The segments lie on the sides of a square opening of side `opening`, which no layer of
    theirs enters. Its centre is the origin, where the PNP array's centre is placed. Four
    segments take one side each, in series west, north, east and south, and two take the
    west and east sides. A closed p+ tap ring outside the segments ties the substrate, and
    its north side carries VSS on met1.
    """
    _check_width(width)
    _check_segments(segments)
    _check_length(length)
    array_side = _array_side()
    if opening is None:
        opening = on_grid(array_side + 2 * ARRAY_CLEARANCE)
    _check_opening(opening)

    device = _device(width, length)
    geometry = _Segment(device)
    least = on_grid(array_side + 2 * geometry.least_array_gap)
    if opening < least - 1e-9:
        raise ValueError(f"opening {opening} um is smaller than the PNP array "
                         f"({array_side:.3f} um) with {geometry.least_array_gap:.3f} um of "
                         f"clearance on each side (psd.2, poly.9): at least {least:.2f} um")
    corner_room = tech.URPM_SPACE / math.sqrt(2)
    if geometry.half_length > opening / 2 - corner_room + 1e-9:
        raise ValueError(f"segments of l = {length} um ({2 * geometry.half_length:.3f} um drawn) "
                         f"do not fit a side of the {opening} um opening with {tech.URPM_SPACE} um "
                         "between neighbours at the corners (urpm.2)")

    top = gdstk.Cell("rb_segments")
    offset = on_grid(opening / 2 + geometry.half_width)

    # Place the segments in series order, each with its entry and exit pads
    if segments == 4:
        sides = [((-offset, 0), True, False), ((0, offset), False, False),
                 ((offset, 0), True, True), ((0, -offset), False, True)]
    else:
        sides = [((-offset, 0), True, False), ((offset, 0), True, True)]
    chain = []
    for centre, vertical, reverse in sides:
        low, high = _place(top, device, geometry, centre, vertical)
        chain.append((high, low) if reverse else (low, high))

    # Link each exit to the next entry in met1, around the corner between the two sides
    for k in range(len(sides) - 1):
        (here, vertical, _), (there, _, _) = sides[k], sides[k + 1]
        if segments == 2:
            corners = [(here[0], offset), (there[0], offset)]
        elif vertical:
            corners = [(here[0], there[1])]
        else:
            corners = [(there[0], here[1])]
        _route(top, chain[k][1], corners, chain[k + 1][0], geometry.pad_half_width)

    # Label the ends of the chain
    for port, pad in (("RT", chain[0][0]), ("RB", chain[-1][1])):
        box(top, tech.MET1, pad)
        label(top, tech.MET1, port, (pad[0] + pad[2]) / 2, (pad[1] + pad[3]) / 2)

    # Tie the substrate
    ring_half = offset + geometry.half_width + RING_CLEARANCE + RING_WIDTH
    _substrate_ring(top, (-ring_half, -ring_half, ring_half, ring_half))
    return top


class _Segment:
    """Extents of a vertical segment as Magic drew it, centred on the origin."""

    def __init__(self, device: gdstk.Cell):
        (x0, y0), (x1, y1) = device.bounding_box()
        self.half_width = on_grid(x1)
        self.half_length = on_grid(y1)
        pads = sorted((outline(polygon) for polygon in device.get_polygons(
            layer=tech.MET1.layer, datatype=tech.MET1.datatype)), key=lambda pad: pad[1])
        centred = on_grid(x0) == -self.half_width and on_grid(y0) == -self.half_length
        if len(pads) != 2 or not centred:
            raise magic.MagicError(f"{device.name}: expected a centred segment with two met1 "
                                   f"heads, found {len(pads)} heads in {device.bounding_box()}")
        self.pads = pads
        self.pad_half_width = on_grid((pads[0][2] - pads[0][0]) / 2)
        implant = max(outline(polygon)[2] for polygon in device.get_polygons(
            layer=tech.PSDM.layer, datatype=tech.PSDM.datatype))
        poly = max(outline(polygon)[2] for polygon in device.get_polygons(
            layer=tech.POLY.layer, datatype=tech.POLY.datatype))

        # Gap from the array's implant edge to this tech.URPM edge that keeps psd.2 between the
        # implants and poly.9 between the poly and the array's guard-ring tap
        self.least_array_gap = on_grid(max(
            tech.SDM_SPACE - (self.half_width - implant),
            tech.POLY_DIFF_SPACE - (self.half_width - poly) - tech.SDM_ENC_DIFF, 0))


def _place(top: gdstk.Cell, device: gdstk.Cell, geometry: _Segment, centre: tuple[float, float],
           vertical: bool) -> tuple[Box, Box]:
    """Place one segment and return its met1 pads, bottom then top or west then east."""
    cx, cy = centre
    if vertical:
        top.add(gdstk.Reference(device, (cx, cy)))
        return tuple((x0 + cx, y0 + cy, x1 + cx, y1 + cy) for x0, y0, x1, y1 in geometry.pads)

    # Turn a quarter anticlockwise, so (x, y) goes to (-y, x)
    top.add(gdstk.Reference(device, (cx, cy), rotation=math.pi / 2))
    turned = [(-y1 + cx, x0 + cy, -y0 + cx, x1 + cy) for x0, y0, x1, y1 in geometry.pads]
    return tuple(sorted(turned))


def _route(top: gdstk.Cell, start: Box, corners: list[tuple[float, float]], end: Box,
           half_width: float) -> None:
    """A met1 wire from pad to pad through the corners, as one box per straight leg."""
    squares = [(x - half_width, y - half_width, x + half_width, y + half_width) for x, y in corners]
    stops = [start, *squares, end]
    for a, b in zip(stops, stops[1:]):
        box(top, tech.MET1, (min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3])))


def _substrate_ring(top: gdstk.Cell, outer: Box) -> None:
    """A closed p+ tap ring covered in li1, with its north side on met1 as VSS."""
    ring(top, tech.TAP, outer, RING_WIDTH)
    ring(top, tech.PSDM, grow(outer, tech.SDM_ENC_DIFF), RING_WIDTH + 2 * tech.SDM_ENC_DIFF)
    ring_cuts(top, tech.LICON, outer, RING_WIDTH, tech.LICON_W, tech.LICON_SPACE,
              RING_WIDTH + tech.LICON_SPACE)
    ring(top, tech.LI, outer, RING_WIDTH)

    # Carry the north side up to met1
    x0, _, x1, y1 = outer
    middle = y1 - RING_WIDTH / 2
    keepout = RING_WIDTH + tech.MCON_SPACE
    cut_array(top, tech.MCON, (x0 + keepout, middle - tech.MCON_W / 2, x1 - keepout,
                               middle + tech.MCON_W / 2), tech.MCON_W, tech.MCON_SPACE, 0.0)
    box(top, tech.MET1, (x0, y1 - RING_WIDTH, x1, y1))
    label(top, tech.MET1, "VSS", 0, middle)


def _array_side() -> float:
    (x0, _), (x1, _) = pnp_array().bounding_box()
    return on_grid(x1 - x0)


def _device(width: float, length: float) -> gdstk.Cell:
    """The segment that Magic draws, named after its size."""
    library = magic.run("device", {"device": device_name(width),
                                   "parameters": f"w {width:.2f} l {length:.3f} m 1 nx 1 guard 0"})
    drawn = [cell for cell in library.cells if cell.name.startswith(device_name(width))]
    if len(drawn) != 1:
        raise magic.MagicError(f"Magic wrote {[cell.name for cell in library.cells]}, "
                               f"not one {device_name(width)} cell")
    device = drawn[0]
    device.name = f"xhigh_po_{width:.2f}_l{length:.2f}".replace(".", "p")

    # Hold the body marker to the size asked for, since the kit's generator clamps some
    # sizes with only a message
    markers = [outline(polygon) for polygon in device.get_polygons(
        layer=tech.POLY_RES.layer, datatype=tech.POLY_RES.datatype)]
    sizes = [(round(x1 - x0, 3), round(y1 - y0, 3)) for x0, y0, x1, y1 in markers]
    if sizes != [(round(width, 3), round(length, 3))]:
        raise magic.MagicError(f"Magic drew body markers {sizes} for a segment of "
                               f"{width} x {length} um")
    return device


def _check_width(width: object) -> None:
    if not _is_length(width) or not any(abs(width - allowed) < 1e-9 for allowed in XHIGH_PO_WIDTHS):
        raise ValueError(f"width {width!r} um does not extract as res_xhigh_po: Magic extracts "
                         f"only the widths {', '.join(f'{w:.2f}' for w in XHIGH_PO_WIDTHS)} um")


def _check_segments(segments: object) -> None:
    if isinstance(segments, bool) or not isinstance(segments, int) or segments <= 0:
        raise ValueError(f"segments must be a positive even count, got {segments!r}")
    if segments % 2:
        raise ValueError(f"{segments} segments cannot lie mirror-symmetric about the array's "
                         "centre: the count must be even")
    if segments not in (2, 4):
        raise ValueError(f"{segments} segments: only 2 (west and east) or 4 (one per side) "
                         "are drawn")


def _check_length(length: object) -> None:
    if not _is_length(length) or length < MIN_LENGTH:
        raise ValueError(f"length must be at least {MIN_LENGTH} um, got {length!r}")
    if abs(length / LENGTH_STEP - round(length / LENGTH_STEP)) > 1e-6:
        raise ValueError(f"length {length} um is not a multiple of {LENGTH_STEP} um, so a "
                         "centred segment would end off the manufacturing grid")


def _check_opening(opening: object) -> None:
    if not _is_length(opening) or opening <= 0:
        raise ValueError(f"opening must be a positive length in um, got {opening!r}")
    if abs(opening / OPENING_STEP - round(opening / OPENING_STEP)) > 1e-6:
        raise ValueError(f"opening {opening} um is not a multiple of {OPENING_STEP} um, so the "
                         "segments' centre lines would fall off the manufacturing grid")


def _is_length(value: object) -> bool:
    return isinstance(value, Real) and not isinstance(value, bool) and math.isfinite(value)
