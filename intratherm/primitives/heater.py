"""Metal-2 heater."""
from __future__ import annotations

import math
from dataclasses import dataclass
from numbers import Real

import gdstk

from .. import tech
from ..geometry import Box, box, label
from ..tech import Layer, is_on_grid, on_grid

DEVICE = "sky130_fd_pr__res_generic_m2"



@dataclass(frozen=True)
class Card:
    """res_generic_m2 at one resistor corner: sheet resistance and the loss of each edge."""

    sheet: float   # ohm/sq
    dw: float      # um

    def resistance(self, squares: float, width: float) -> float:
        """ngspice's rsh l / (w - 2 dw), for l = squares * w."""
        return self.sheet * squares * width / (width - 2 * self.dw)


# The card follows the resistor skew: ss runs res high and ff res low.
CARD = {
    "tt": Card(0.124, 0.0195),
    "ss": Card(0.143, 0.032),
    "ff": Card(0.105, 0.007),
}

# Resistance row, held at every corner
ROW_OHM = (13.6, 20.4)
TARGET_OHM = 16.85

# Pulse rating
PULSE_CURRENT = 0.2             # A, for at most 0.5 s
PULSE_POWER = 0.68              # W, the pulse in about 17 ohm
MAX_POWER_DENSITY = 41e-6       # W/um2, the paper's heater
MIN_METAL_AREA = PULSE_POWER / MAX_POWER_DENSITY

# The least zone that holds the default strip in four loops and the outer row
ZONE = 40.64
WIDTH = 11.1
LOOPS = 4

# Plain metal 2 at each end, outside the marker: Magic's terminals, which carry the ports
PAD = 1.0


def tt_window(width: float) -> tuple[float, float]:
    """tt resistances that keep both ss and ff inside the row at this width."""
    unit = CARD["tt"].resistance(1, width)
    return (ROW_OHM[0] * unit / CARD["ff"].resistance(1, width),
            ROW_OHM[1] * unit / CARD["ss"].resistance(1, width))


def target_squares(width: float = WIDTH, resistance: float = TARGET_OHM) -> float:
    """Squares, as Magic counts them, that give `resistance` at tt."""
    return resistance / CARD["tt"].resistance(1, width)


def heat_flux(width: float) -> float:
    """Pulse power per metal area at tt, in W/um2, the same along the whole strip."""
    return PULSE_CURRENT ** 2 * CARD["tt"].resistance(1, width) / width ** 2


def least_width() -> float:
    """The narrowest strip on the grid that keeps the pulse within MAX_POWER_DENSITY."""
    dw = CARD["tt"].dw
    exact = dw + math.sqrt(dw ** 2 + PULSE_CURRENT ** 2 * CARD["tt"].sheet / MAX_POWER_DENSITY)
    return round(math.ceil(exact / tech.GRID - 1e-9) * tech.GRID, 6)


@dataclass(frozen=True)
class Plan:
    """Centre line of the strip from H1 to H2, with the figures that Magic and DR-2 see."""

    points: list[tuple[float, float]]
    width: float
    outer: Box

    @property
    def length(self) -> float:
        """Centre-line length under the marker, which is Magic's l."""
        return _length(self.points) - 2 * PAD

    @property
    def squares(self) -> float:
        return self.length / self.width

    @property
    def outer_area(self) -> float:
        x0, y0, x1, y1 = self.outer
        return (x1 - x0) * (y1 - y0)


def plan(zone: float = ZONE, width: float = WIDTH, squares: float | None = None) -> Plan:
    """Check the parameters and lay out the centre line, without drawing.

    Four loops close around the zone and turn back at jogs in the middle of the south
    side. A lead rises from H1 through the jogs to the inner loop, and the outer loop
    leaves beside it for H2. Both ends then run along one more row under the south side,
    away from each other, for as long as the squares ask.
    """
    zone = _length_parameter("zone", zone)
    width = _length_parameter("width", width)
    if not is_on_grid(zone / 2):
        raise ValueError(f"zone {zone} um must be a multiple of {2 * tech.GRID} um, so that "
                         "its edges fall on the manufacturing grid")
    squares = target_squares(width) if squares is None else _positive("squares", squares)

    # Check the pulse rating along the strip
    if heat_flux(width) > MAX_POWER_DENSITY * (1 + 1e-9):
        raise ValueError(f"a {width} um strip takes {heat_flux(width) * 1e6:.2f} W/mm2 at "
                         f"{PULSE_CURRENT} A, above {MAX_POWER_DENSITY * 1e6:.0f} W/mm2: make "
                         f"it at least {least_width()} um wide")

    # Check the resistance window at tt
    resistance = CARD["tt"].resistance(squares, width)
    low, high = tt_window(width)
    if not low <= resistance <= high:
        raise ValueError(f"{squares:.2f} squares of {width} um give {resistance:.2f} ohm at tt, "
                         f"outside {low:.2f} to {high:.2f} ohm, the window that keeps ss and "
                         f"ff inside {ROW_OHM[0]} to {ROW_OHM[1]} ohm")

    # Fit the rows around the zone
    pitch = width + tech.MET2_WIDE_SPACE
    inner = [zone / 2 + k * pitch for k in range(LOOPS + 1)]
    edge = inner[LOOPS - 1] + width
    bottom = inner[LOOPS] + width
    least = _least_reach(width)
    trial = _centre_line(inner, width, least)
    reach = on_grid(least + (squares * width + 2 * PAD - _length(trial)) / 2)

    # Check that the loops and the outer row hold the squares. Each um added to the zone
    # lengthens the loops by 4 LOOPS um and lets the outer row hold 1 um more.
    step = 2 * tech.GRID
    if reach > edge:
        short = 2 * (reach - edge)
        larger = math.ceil((zone + short / (4 * LOOPS + 1)) / step - 1e-9) * step
        raise ValueError(f"zone {zone} um is too small for the strip: {squares:.2f} squares of "
                         f"{width} um need {short:.2f} um more than {LOOPS} loops and the "
                         f"outer row hold, so make the zone at least {larger:.2f} um")
    if reach < least:
        over = 2 * (least - reach)
        smaller = math.floor((zone - over / (4 * LOOPS)) / step + 1e-9) * step
        raise ValueError(f"zone {zone} um is too large for the strip: {LOOPS} loops around it "
                         f"take {over:.2f} um more than {squares:.2f} squares of {width} um, "
                         f"so make the zone at most {smaller:.2f} um")
    return Plan(_centre_line(inner, width, reach), width, (-edge, -bottom, edge, edge))


def _length_parameter(name: str, value: object) -> float:
    value = _positive(name, value)
    if not is_on_grid(value):
        raise ValueError(f"{name} {value} um is off the {tech.GRID} um manufacturing grid")
    return value


def _positive(name: str, value: object) -> float:
    if isinstance(value, bool) or not isinstance(value, Real) or not value > 0:
        raise ValueError(f"{name} must be a positive number, got {value!r}")
    return float(value)


def _least_reach(width: float) -> float:
    """Shortest end row: one square of body past the east jogs, then the pad."""
    return on_grid(3 * width + tech.MET2_WIDE_SPACE + PAD)


def _centre_line(inner: list[float], width: float, reach: float) -> list[tuple[float, float]]:
    """Corner points from H1 to H2. `inner` holds each row's inner half-side, outer row last."""
    half = width / 2
    rows = [side + half for side in inner]

    # Centre the lead on the zone's axis, as near as keeps its edges on the grid. Off the
    # axis, a jog comes within one width of the inner loop's corner, and Magic counts
    # squares short where two corner squares overlap.
    lead = half - on_grid(half)
    east = lead + width + tech.MET2_WIDE_SPACE
    west = lead - width - tech.MET2_WIDE_SPACE

    # Rise from H1 to the inner loop
    points = [(reach, -rows[-1]), (lead, -rows[-1]), (lead, -rows[0])]

    # Run each loop, clockwise from the lead or a west jog, anticlockwise from an east jog
    for k, c in enumerate(rows[:-1]):
        if k % 2 == 0:
            start = [] if k == 0 else [(west, -c)]
            points += start + [(-c, -c), (-c, c), (c, c), (c, -c), (east, -c)]
        else:
            points += [(east, -c), (c, -c), (c, c), (-c, c), (-c, -c), (west, -c)]

    # Leave beside the lead for H2
    points += [(west, -rows[-1]), (-reach, -rows[-1])]
    return points


def _length(points: list[tuple[float, float]]) -> float:
    return sum(math.dist(a, b) for a, b in zip(points, points[1:]))


def _run(cell: gdstk.Cell, layer: Layer, a: tuple[float, float], b: tuple[float, float],
         half: float, start: float, end: float) -> None:
    """One straight run of the centre line as a box, its ends lengthened by `start` and
    `end` (shortened where they are negative)."""
    (x0, y0), (x1, y1) = a, b
    if y0 == y1:
        sign = math.copysign(1, x1 - x0)
        xs = sorted((x0 - sign * start, x1 + sign * end))
        box(cell, layer, (xs[0], y0 - half, xs[1], y0 + half))
    else:
        sign = math.copysign(1, y1 - y0)
        ys = sorted((y0 - sign * start, y1 + sign * end))
        box(cell, layer, (x0 - half, ys[0], x0 + half, ys[1]))


def heater(zone: float = ZONE, width: float = WIDTH, squares: float | None = None) -> gdstk.Cell:
    """res_generic_m2 strip around a clear square zone of side `zone`, ports H1 and H2.

    The zone is centred on the origin. By default the strip takes the squares that give
    16.85 ohm at tt.
    """
    layout = plan(zone, width, squares)
    cell = gdstk.Cell("heater")
    half = width / 2
    runs = list(zip(layout.points, layout.points[1:]))
    last = len(runs) - 1

    # Draw the strip, each run with the corner squares at its ends
    for index, (a, b) in enumerate(runs):
        _run(cell, tech.MET2, a, b, half, 0 if index == 0 else half, 0 if index == last else half)

    # Mark the body, short of the pads, which Magic then extracts as the device
    for index, (a, b) in enumerate(runs):
        _run(cell, tech.MET2_RESISTOR, a, b, half, -PAD if index == 0 else half,
             -PAD if index == last else half)

    # Label the ports on the pads
    (x1, y1), (x2, y2) = layout.points[0], layout.points[-1]
    label(cell, tech.MET2, "H1", x1 - PAD / 2, y1)
    label(cell, tech.MET2, "H2", x2 + PAD / 2, y2)
    return cell
