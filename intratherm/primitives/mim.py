"""MIM compensation capacitor array."""
from __future__ import annotations

import math
from numbers import Real

import gdstk

from .. import magic, tech
from ..geometry import Box, box, label, outline
from ..tech import GRID, on_grid

MIM = "sky130_fd_pr__cap_mim_m3_1"

UNITS = 8
ROWS = 2
WIDTH = 10.0
LENGTH = 10.0

MIN_SIDE = 2.0              # wmin and lmin of the kit's generator
MAX_SIDE = 30.0             # wmax and lmax of the kit's generator
SIDE_STEP = 0.01            # keeps both edges of a centred plate on the grid
MAX_ROWS = 2                # one TOP bus serves the row on each side of it
BUS_WIDTH = 1.0

# The band over the heater that the array must fit, in um
BAND = (46.0, 125.0)


def mim_array(units: int = UNITS, rows: int = ROWS, width: float = WIDTH,
              length: float = LENGTH) -> gdstk.Cell:
    """Parallel cap_mim_m3_1 units from TOP (met4 top plates) to BOT (met3 bottom plates).

    The units fill `rows` rows in the middle of a grid whose outer ring is dummies. Every
    unit shares one met3 plate, BOT. A met4 bus in the gap next to the active rows joins
    their top plates and runs west to the array's edge as TOP. Each dummy's top plate is
    joined in met4 to its own bottom-plate contact strip, so both its plates are on BOT.
    The capacitor plates are centred on the origin, which lies 0.73 um west of the outline's
    centre for 10 um units, since each unit's contact strip is on its east side.
    """
    _check_count(units, rows)
    for name, side in (("width", width), ("length", length)):
        _check_side(name, side)

    device = _device(width, length)
    unit = _Unit(device)
    columns = units // rows
    grid_columns, grid_rows = columns + 2, rows + 2

    # Pitch the columns so that a top plate keeps m4.5ab to the next unit's contact strip
    pitch_x = _ceil_grid(max(unit.met3[2] - unit.met3[0],
                             unit.strip[2] - unit.plate[0] + tech.MET4_WIDE_SPACE,
                             _width(unit.capm) + tech.CAPM_SPACE))

    # Pitch the rows, wider across a bus gap
    # A single active row gets a wide gap on both sides, so that its centroid stays on the
    # array's centre. The bus keeps m4.5ab to the contact strips too, because Magic counts
    # it as part of the top plates it joins.
    tight = _ceil_grid(max(_height(unit.capm) + tech.CAPM_SPACE,
                           _height(unit.plate) + tech.MET4_WIDE_SPACE,
                           _height(unit.strip) + tech.MET4_SPACE))
    wide = _ceil_grid(max(tight, _height(unit.strip) + 2 * tech.MET4_WIDE_SPACE + BUS_WIDTH))
    gaps = [wide, wide] if rows == 1 else [tight, wide, tight]
    bus_gap = 1

    # Centre the plates on the origin
    plate_centre = ((unit.capm[0] + unit.capm[2]) / 2, (unit.capm[1] + unit.capm[3]) / 2)
    ys = [0.0]
    for gap in gaps:
        ys.append(ys[-1] + gap)
    xs = [k * pitch_x for k in range(grid_columns)]
    shift_x = on_grid(-(xs[0] + xs[-1]) / 2 - plate_centre[0])
    shift_y = on_grid(-(ys[0] + ys[-1]) / 2 - plate_centre[1])
    xs = [on_grid(x + shift_x) for x in xs]
    ys = [on_grid(y + shift_y) for y in ys]

    top = gdstk.Cell("mim_array")
    active = []
    for j, y in enumerate(ys):
        for i, x in enumerate(xs):
            top.add(gdstk.Reference(device, (x, y)))
            if 0 < i < grid_columns - 1 and 0 < j < grid_rows - 1:
                active.append((j, x, y))
                continue

            # Tie the dummy's top plate to its own contact strip
            plate, strip = _moved(unit.plate, x, y), _moved(unit.strip, x, y)
            box(top, tech.MET4, (plate[2], plate[1], strip[0], plate[3]))

    # Join every bottom plate in one met3 plate
    first, last = _moved(unit.met3, xs[0], ys[0]), _moved(unit.met3, xs[-1], ys[-1])
    plate_met3 = (first[0], first[1], last[2], last[3])
    box(top, tech.MET3, plate_met3)

    # Run the TOP bus from the array's west edge past the last active plate
    below, above = ys[bus_gap], ys[bus_gap + 1]
    bus_y = on_grid((below + unit.strip[3] + above + unit.strip[1]) / 2)
    bus_east = _moved(unit.plate, xs[-2], 0)[2]
    bus = (plate_met3[0], bus_y - BUS_WIDTH / 2, bus_east, bus_y + BUS_WIDTH / 2)
    box(top, tech.MET4, bus)

    # Join each active top plate to the bus across the full plate width
    for j, x, y in active:
        plate = _moved(unit.plate, x, y)
        if j == bus_gap:
            box(top, tech.MET4, (plate[0], plate[3], plate[2], bus[1]))
        else:
            box(top, tech.MET4, (plate[0], bus[3], plate[2], plate[1]))

    # Label both ports at the west edge, BOT where the met3 has no capm above it
    label(top, tech.MET4, "TOP", bus[0] + BUS_WIDTH / 2, bus_y)
    gap_y = (ys[0] + unit.capm[3] + ys[1] + unit.capm[1]) / 2
    label(top, tech.MET3, "BOT", plate_met3[0] + (unit.capm[0] - unit.met3[0]) / 2, gap_y)

    _check_band(top)
    return top


class _Unit:
    """Extents of one unit as Magic drew it: met3, capm, top plate and contact strip."""

    def __init__(self, device: gdstk.Cell):
        met3 = _boxes(device, tech.MET3)
        capm = _boxes(device, tech.CAPM)
        met4 = sorted(_boxes(device, tech.MET4))
        if len(met3) != 1 or len(capm) != 1 or len(met4) != 2:
            raise magic.MagicError(f"{device.name}: expected one met3, one capm and two met4 "
                                   f"shapes, found {len(met3)}, {len(capm)} and {len(met4)}")
        self.met3, self.capm = met3[0], capm[0]
        self.plate, self.strip = met4
        inside = _contains(self.capm, self.plate) and self.strip[0] > self.capm[2]
        if not inside:
            raise magic.MagicError(f"{device.name}: the top plate {self.plate} is not on the "
                                   f"capm {self.capm} with the contact strip {self.strip} east")


def _device(width: float, length: float) -> gdstk.Cell:
    """The unit that Magic draws, named after its size."""
    library = magic.run("device", {
        "device": MIM,
        "parameters": f"w {width:.2f} l {length:.2f} m 1 nx 1 ny 1 dummy 0 square 0 "
                      "bconnect 1 tconnect 1 ccov 100"})
    drawn = [cell for cell in library.cells if cell.name.startswith(MIM)]
    if len(drawn) != 1:
        raise magic.MagicError(f"Magic wrote {[cell.name for cell in library.cells]}, "
                               f"not one {MIM} cell")
    device = drawn[0]
    device.name = f"cap_mim_m3_1_w{width:.2f}_l{length:.2f}".replace(".", "p")

    # Hold the capm plate to the size asked for, since the kit's generator clamps a size
    # out of its range with only a message
    sizes = [(round(_width(plate), 3), round(_height(plate), 3))
             for plate in _boxes(device, tech.CAPM)]
    if sizes != [(round(width, 3), round(length, 3))]:
        raise magic.MagicError(f"Magic drew capm plates {sizes} for a unit of "
                               f"{width} x {length} um")
    return device


def _boxes(cell: gdstk.Cell, layer: tech.Layer) -> list[Box]:
    return [outline(polygon) for polygon in cell.get_polygons(layer=layer.layer,
                                                               datatype=layer.datatype)]


def _moved(corners: Box, x: float, y: float) -> Box:
    return (on_grid(corners[0] + x), on_grid(corners[1] + y), on_grid(corners[2] + x),
            on_grid(corners[3] + y))


def _contains(outer: Box, inner: Box) -> bool:
    return (outer[0] <= inner[0] and outer[1] <= inner[1] and inner[2] <= outer[2]
            and inner[3] <= outer[3])


def _width(corners: Box) -> float:
    return corners[2] - corners[0]


def _height(corners: Box) -> float:
    return corners[3] - corners[1]


def _ceil_grid(value: float) -> float:
    return round(math.ceil(value / GRID - 1e-6) * GRID, 6)


def _check_count(units: object, rows: object) -> None:
    for name, value in (("units", units), ("rows", rows)):
        if isinstance(value, bool) or not isinstance(value, int) or value <= 0:
            raise ValueError(f"{name} must be a positive count, got {value!r}")
    if units % 2:
        raise ValueError(f"{units} units cannot lie in mirrored pairs about the array's "
                         "centre: the count must be even")
    if units % rows:
        raise ValueError(f"{units} units do not fill {rows} equal rows, so the common-centroid "
                         "block would have a ragged row")
    if rows > MAX_ROWS:
        raise ValueError(f"{rows} rows: the TOP bus reaches at most {MAX_ROWS} rows, one on "
                         "each side of it")


def _check_side(name: str, side: object) -> None:
    if not isinstance(side, Real) or isinstance(side, bool) or not math.isfinite(side):
        raise ValueError(f"{name} must be a length in um, got {side!r}")
    if not MIN_SIDE <= side <= MAX_SIDE:
        raise ValueError(f"{name} {side} um is outside the {MIN_SIDE} to {MAX_SIDE} um that "
                         f"the kit's {MIM} generator draws")
    if abs(side / SIDE_STEP - round(side / SIDE_STEP)) > 1e-6:
        raise ValueError(f"{name} {side} um is not a multiple of {SIDE_STEP} um, so a centred "
                         "plate would end off the manufacturing grid")


def _check_band(top: gdstk.Cell) -> None:
    (x0, y0), (x1, y1) = top.bounding_box()
    size = sorted((round(x1 - x0, 3), round(y1 - y0, 3)))
    if size[0] > BAND[0] + 1e-9 or size[1] > BAND[1] + 1e-9:
        raise ValueError(f"the array is {size[1]} x {size[0]} um, larger than the "
                         f"{BAND[1]} x {BAND[0]} um band over the heater")
