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

# Resistance row. The strip is sized to hold it at every corner at room temperature, and
# metal 2's temperature coefficient takes it outside the row at -40 and 125 C.
ROW_OHM = (13.6, 20.4)
ROOM = 27.0

# The card's temperature coefficients about its tref. ngspice reads no tref and takes the
# card's value at 27 C; read literally, silicon at 27 C lies 0.95 % lower.
TC1 = 3.161e-3
TC2 = -7.272e-7
TREF = 30.0

# Pulse rating
PULSE_CURRENT = 0.2             # A, for at most 0.5 s
PULSE_POWER = 0.68              # W, the pulse in about 17 ohm
MAX_POWER_DENSITY = 41e-6       # W/um2, the paper's heater
MIN_METAL_AREA = PULSE_POWER / MAX_POWER_DENSITY

WIDTH = 11.1

# Heated zone (west, south, east, north) in the front end's coordinates. The west, south
# and north edges are the contents' own; the east edge is set so that the extraction at ss
# and the silicon estimate at ff, with the card's tref read literally, lie equally far
# inside the row.
ZONE = (-20.32, -20.32, 25.645, 20.32)

# Rows of the band on the west, north and east; the south holds one more for a lead
ROWS = 4

# Plain metal 2 at each end, outside the marker: Magic's terminals, which carry the ports
PAD = 1.0

# Silicon value of a bend in squares, where Magic counts the centre line: a right-angle
# corner square, and a U-turn of two corner squares across the slot. Both come from the
# field solve of intratherm.analysis.field.
CORNER_SQUARES = 0.559
U_TURN_SQUARES = 0.995


def tref_factor(temp: float = ROOM) -> float:
    """Resistance at `temp` against the card's value, with its tref read literally."""
    return 1 + TC1 * (temp - TREF) + TC2 * (temp - TREF) ** 2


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
    """Centre line of the strip from H1 to H2, with the figures that Magic and the field see."""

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
    def bends(self) -> int:
        """Right-angle bends, not counting the two of the U-turn."""
        return len(self.points) - 2 - 2 * self.u_turns

    @property
    def u_turns(self) -> int:
        """Pairs of bends that reverse the strip across a run shorter than two widths."""
        runs = list(zip(self.points, self.points[1:]))
        return sum(1 for (a, b), (c, d), (e, f) in zip(runs, runs[1:], runs[2:])
                   if _direction(a, b) == tuple(-v for v in _direction(e, f))
                   and math.dist(c, d) < 2 * self.width)

    @property
    def silicon_squares(self) -> float:
        """Squares that the strip carries current like, from the field value of each bend."""
        join = tech.MET2_WIDE_SPACE / self.width
        return (self.squares - self.bends * (1 - CORNER_SQUARES)
                - self.u_turns * (2 + join - U_TURN_SQUARES))

    def readings(self) -> dict[str, float]:
        return readings(self.squares, self.silicon_squares, self.width)

    @property
    def outer_area(self) -> float:
        x0, y0, x1, y1 = self.outer
        return (x1 - x0) * (y1 - y0)


def readings(squares: float, silicon_squares: float, width: float) -> dict[str, float]:
    """Resistance at room temperature by each reading that the strip is held to.

    The extraction is what ngspice gives for Magic's count. Silicon is the field estimate,
    once at the card's value and once with the card's tref read literally.
    """
    values = {}
    for corner in ("tt", "ss", "ff"):
        card = CARD[corner]
        values[f"extracted_{corner}"] = card.resistance(squares, width)
        silicon = card.resistance(silicon_squares, width)
        values[f"silicon_{corner}"] = silicon
        values[f"silicon_{corner}_tref"] = silicon * tref_factor()
    return values


def plan(zone: Box = ZONE, width: float = WIDTH, squares: float | None = None) -> Plan:
    """Check the parameters and lay out the centre line, without drawing.

    The strip is a double spiral. It rises from H1 on the west, turns twice inwards around
    the zone, comes back out beside itself through one U-turn on the south side, and leaves
    along a fifth row under the south side for H2. The fifth row runs to the east edge, or
    for as long as `squares`, counted as Magic counts them, ask.
    """
    zone = _zone_parameter(zone)
    width = _length_parameter("width", width)

    # Check the pulse rating along the strip
    if heat_flux(width) > MAX_POWER_DENSITY * (1 + 1e-9):
        raise ValueError(f"a {width} um strip takes {heat_flux(width) * 1e6:.2f} W/mm2 at "
                         f"{PULSE_CURRENT} A, above {MAX_POWER_DENSITY * 1e6:.0f} W/mm2: make "
                         f"it at least {least_width()} um wide")

    # Fit the strip with the fifth row running to the east edge
    full = _centre_line(zone, width)
    outer = _outline(zone, width)
    east_edge = full[-1][0]
    least = on_grid(full[-2][0] + 1.5 * width + PAD)
    longest = Plan(full, width, outer)
    squares = longest.squares if squares is None else _positive("squares", squares)

    # Check every reading against the row; the bends and so the silicon loss are fixed
    low, high = ROW_OHM
    loss = longest.squares - longest.silicon_squares
    for name, resistance in readings(squares, squares - loss, width).items():
        if not low <= resistance <= high:
            raise ValueError(f"{squares:.4f} squares of {width} um give {resistance:.5f} ohm "
                             f"{name.replace('_', ' ')}, outside {low} to {high} ohm")

    # Shorten the fifth row to the squares
    if squares == longest.squares:
        points = full
    else:
        reach = on_grid(east_edge - (_length(full) - 2 * PAD - squares * width))

        # Check that the rows hold the squares. A um more of zone to the east lengthens
        # nine rows, eight of them with the fifth row's reach fixed.
        step = tech.GRID
        if reach > east_edge:
            larger = math.ceil((zone[2] + (reach - east_edge) / (2 * ROWS + 1)) / step
                               - 1e-9) * step
            raise ValueError(f"zone {zone} is too small for the strip: {squares:.4f} squares "
                             f"of {width} um need {reach - east_edge:.3f} um more than the rows "
                             f"hold, so move its east edge to at least {larger:.3f} um")
        if reach < least:
            smaller = math.floor((zone[2] - (least - reach) / (2 * ROWS)) / step + 1e-9) * step
            raise ValueError(f"zone {zone} is too large for the strip: the rows take "
                             f"{least - reach:.3f} um more than {squares:.4f} squares of "
                             f"{width} um, so move its east edge to at most {smaller:.3f} um")
        points = full[:-1] + [(reach, full[-1][1])]
    return Plan(points, width, outer)


def _zone_parameter(zone: object) -> Box:
    if not isinstance(zone, tuple) or len(zone) != 4:
        raise ValueError(f"zone must be (west, south, east, north) in um, got {zone!r}")
    for value in zone:
        if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
            raise ValueError(f"zone edges must be finite numbers, got {zone!r}")
        if not is_on_grid(value):
            raise ValueError(f"zone edge {value} um is off the {tech.GRID} um manufacturing grid")
    west, south, east, north = (float(value) for value in zone)
    if not (east > west and north > south):
        raise ValueError(f"zone {zone} is empty: west must lie below east, south below north")
    return (west, south, east, north)


def _length_parameter(name: str, value: object) -> float:
    value = _positive(name, value)
    if not is_on_grid(value):
        raise ValueError(f"{name} {value} um is off the {tech.GRID} um manufacturing grid")
    return value


def _positive(name: str, value: object) -> float:
    if (isinstance(value, bool) or not isinstance(value, Real) or not value > 0
            or not math.isfinite(value)):
        raise ValueError(f"{name} must be a positive finite number, got {value!r}")
    return float(value)


def _rows(zone: Box, width: float) -> tuple[list[float], list[float], list[float], list[float]]:
    """Centre lines of the rows on each side, inner row first; the south has one more.

    The west rows stand one slot off the zone. The U-turn's slot, beside the inner west
    row, then opens outside the zone rather than into it.
    """
    west, south, east, north = zone
    space = tech.MET2_WIDE_SPACE
    pitch = width + space
    half = width / 2
    return ([west - space - half - k * pitch for k in range(ROWS)],
            [south - half - k * pitch for k in range(ROWS + 1)],
            [east + half + k * pitch for k in range(ROWS)],
            [north + half + k * pitch for k in range(ROWS)])


def _outline(zone: Box, width: float) -> Box:
    w, s, e, n = _rows(zone, width)
    half = width / 2
    return (w[-1] - half, s[-1] - half, e[-1] + half, n[-1] + half)


def _centre_line(zone: Box, width: float) -> list[tuple[float, float]]:
    """Corner points from H1 to H2, the fifth row running to the east edge."""
    w, s, e, n = _rows(zone, width)
    _, bottom, east_edge, _ = _outline(zone, width)

    # Place the U-turn one pitch east of the inner west row, which runs down past it
    turn = w[0] + width + tech.MET2_WIDE_SPACE

    # Wind in along the outer strand, clockwise, stepping in at the south-west
    points = [(w[3], bottom), (w[3], n[3]), (e[3], n[3]), (e[3], s[3]), (w[1], s[3]),
              (w[1], n[1]), (e[1], n[1]), (e[1], s[1]), (turn, s[1])]

    # Turn back across the slot and wind out along the inner strand
    points += [(turn, s[0]), (e[0], s[0]), (e[0], n[0]), (w[0], n[0]), (w[0], s[2]),
               (e[2], s[2]), (e[2], n[2]), (w[2], n[2]), (w[2], s[4])]

    # Leave along the fifth row
    points.append((east_edge, s[4]))
    return points


def _direction(a: tuple[float, float], b: tuple[float, float]) -> tuple[int, int]:
    return (int(math.copysign(1, b[0] - a[0])) if b[0] != a[0] else 0,
            int(math.copysign(1, b[1] - a[1])) if b[1] != a[1] else 0)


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


def heater(zone: Box = ZONE, width: float = WIDTH, squares: float | None = None) -> gdstk.Cell:
    """res_generic_m2 strip around a clear zone, ports H1 and H2."""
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
    label(cell, tech.MET2, "H1", x1, y1 + PAD / 2)
    label(cell, tech.MET2, "H2", x2 - PAD / 2, y2)
    return cell
