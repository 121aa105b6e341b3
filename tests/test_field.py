"""Field solve of a drawn resistor."""
from __future__ import annotations

import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import numpy as np
import pytest

from intratherm import tech
from intratherm.analysis import field
from intratherm.primitives import heater
from tests.conftest import ROOT

# Heater strip and slot, in um
WIDTH = 11.1
SLOT = 0.28
PAD = 1.0

# Grids, coarsest first, in um
COARSE_STEPS = (0.5, 0.25, 0.125)
FINER_STEPS = (0.125, 0.0625, 0.03125)

STRAIGHT_TOLERANCE = 1e-6    # squares, held exactly by linear elements
CORNER_SQUARES = 0.559       # right-angle bend, by hand
CORNER_TOLERANCE = 0.005
GRID_AGREEMENT = 0.002       # squares between the default and the finer grids
L_LEG = 60.0
U_LEG = 40.0
STRAIGHT_SQUARES = (1, 4, 10)
COMMAND_TIMEOUT_S = 60       # a coarse solve of a small strip takes a few seconds

# Drawing

def nm(value: float) -> int:
    return round(value / tech.DBU)


def drawn(*boxes: tuple[float, float, float, float]) -> kdb.Region:
    """Boxes given in um, as one merged region in nm."""
    found = kdb.Region()
    for x0, y0, x1, y1 in boxes:
        found.insert(kdb.Box(nm(x0), nm(y0), nm(x1), nm(y1)))
    return found.merged()


def write_layers(path: Path, metal: kdb.Region | None, marker: kdb.Region | None) -> Path:
    """A GDS file of one top cell with metal 2 and the resistor marker, either left out."""
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell("RESISTOR")
    for layer, shapes in ((tech.MET2, metal), (tech.MET2_RESISTOR, marker)):
        if shapes is not None:
            top.shapes(layout.layer(layer.layer, layer.datatype)).insert(shapes)
    layout.write(str(path))
    return path


def write_resistor(path: Path, body: kdb.Region, pads: kdb.Region) -> Path:
    """The body under the marker, with plain metal-2 pads at its terminals."""
    return write_layers(path, (body + pads).merged(), body)


def straight(squares: float) -> tuple[kdb.Region, kdb.Region]:
    length = squares * WIDTH
    return (drawn((0, 0, length, WIDTH)),
            drawn((-PAD, 0, 0, WIDTH), (length, 0, length + PAD, WIDTH)))


def l_bend(leg: float) -> tuple[kdb.Region, kdb.Region]:
    """Two legs of `leg` um along their outer edges, meeting at a sharp corner."""
    return (drawn((0, 0, leg, WIDTH), (leg - WIDTH, 0, leg, leg)),
            drawn((-PAD, 0, 0, WIDTH), (leg - WIDTH, leg, leg, leg + PAD)))


def u_turn(leg: float) -> tuple[kdb.Region, kdb.Region]:
    """Two runs of `leg` um across the slot, joined at their far end by a cross bar."""
    upper = WIDTH + SLOT
    return (drawn((0, 0, leg, WIDTH), (0, upper, leg, upper + WIDTH),
                  (leg, 0, leg + WIDTH, upper + WIDTH)),
            drawn((-PAD, 0, 0, WIDTH), (-PAD, upper, 0, upper + WIDTH)))


def straight_squares_of_leg(leg: float) -> float:
    return (leg - WIDTH) / WIDTH


def replay(monkeypatch, squares_by_step: dict[float, float]) -> None:
    """Stand in for the solve with made-up squares on each step."""
    def solve(strip, step):
        return field.Solution(step=step, squares=squares_by_step[step], nodes=0,
                              field=np.zeros(0), areas=np.zeros(0))
    monkeypatch.setattr(field, "solve", solve)


def solved_once(solve):
    """The solve, run once for each strip and step, which it answers the same every time."""
    solved = {}

    def solve_once(strip, step):
        key = (id(strip), step)
        if key not in solved:
            solved[key] = solve(strip, step)
        return solved[key]
    return solve_once


@pytest.fixture(scope="module")
def straight_strips(tmp_path_factory):
    """Straight strips by their squares, with a solve that they share."""
    folder = tmp_path_factory.mktemp("straight")
    strips = {squares: field.read_strip(write_resistor(folder / f"straight_{squares}.gds",
                                                       *straight(squares)))
              for squares in STRAIGHT_SQUARES}
    return strips, solved_once(field.solve)


@pytest.fixture(scope="module")
def l_bend_solve(tmp_path_factory):
    """The 60 um L-bend on the default grids, as its strip and its result."""
    path = write_resistor(tmp_path_factory.mktemp("l_bend") / "l_bend.gds", *l_bend(L_LEG))
    strip = field.read_strip(path)
    return strip, field.field_squares(strip)


@pytest.fixture(scope="module")
def unit_strip(tmp_path_factory):
    path = write_resistor(tmp_path_factory.mktemp("unit") / "unit.gds", *straight(1))
    return field.read_strip(path)


# Squares of drawn shapes

@pytest.mark.parametrize("squares", [
    1,
    4,
    10,
])
def test_straight_strip_gives_its_squares(straight_strips, monkeypatch, squares):
    strips, solve_once = straight_strips
    monkeypatch.setattr(field, "solve", solve_once)
    result = field.field_squares(strips[squares])
    print(f"{squares} squares drawn: {result.squares:.9f} by the field solve, "
          f"order {result.order:.2f}")
    assert result.squares == pytest.approx(squares, abs=STRAIGHT_TOLERANCE)


@pytest.mark.parametrize("squares", STRAIGHT_SQUARES)
def test_straight_strip_gives_its_squares_on_each_grid(straight_strips, squares):
    """Every grid alone holds the uniform field, to round-off."""
    strips, solve_once = straight_strips
    for step in field.STEPS:
        solution = solve_once(strips[squares], step)
        print(f"{squares} squares drawn, {step} um grid: {solution.squares - squares:+.2e} off")
        assert solution.squares == pytest.approx(squares, abs=STRAIGHT_TOLERANCE)


def test_l_bend_corner_square_is_the_hand_value(l_bend_solve):
    """The corner square of a sharp right-angle bend counts 0.559 squares, the hand value
    that the solver is held to (textbooks give about 0.56).

    Each leg is 60 um along its outer edge, so 48.9 um of it is straight strip.
    """
    _, result = l_bend_solve
    corner = result.squares - 2 * straight_squares_of_leg(L_LEG)
    print(f"L-bend: {result.squares:.4f} squares in all, order {result.order:.2f}, "
          f"corner {corner:.4f} squares")
    assert corner == pytest.approx(CORNER_SQUARES, abs=CORNER_TOLERANCE)


def test_u_turn_agrees_on_finer_grids(tmp_path, monkeypatch):
    """The heater's slot turn, on the default grids and on grids twice as fine."""
    strip = field.read_strip(write_resistor(tmp_path / "u_turn.gds", *u_turn(U_LEG)))

    # Solve each step once, since both sets hold the 0.125 and 0.0625 um grids
    monkeypatch.setattr(field, "solve", solved_once(field.solve))

    default = field.field_squares(strip)
    finer = field.field_squares(strip, FINER_STEPS)
    print(f"U-turn: {default.squares:.5f} squares on {field.STEPS} um, "
          f"{finer.squares:.5f} on {FINER_STEPS} um")
    assert finer.squares == pytest.approx(default.squares, abs=GRID_AGREEMENT)


# Drawings that cannot be solved

def draw_missing(path: Path) -> None:
    """Leave the file unwritten."""


def draw_no_metal(path: Path) -> None:
    write_layers(path, None, straight(1)[0])


def draw_no_marker(path: Path) -> None:
    body, pads = straight(1)
    write_layers(path, (body + pads).merged(), None)


def draw_marker_off_metal(path: Path) -> None:
    body, pads = straight(1)
    write_layers(path, (body + pads).merged(), drawn((0, 2 * WIDTH, WIDTH, 3 * WIDTH)))


def draw_garbled(path: Path) -> None:
    path.write_bytes(random.Random(130).randbytes(4096))


def draw_open(path: Path) -> None:
    write_resistor(path, drawn((0, 0, WIDTH, WIDTH), (WIDTH + 1, 0, 2 * WIDTH + 1, WIDTH)),
                   drawn((-PAD, 0, 0, WIDTH), (2 * WIDTH + 1, 0, 2 * WIDTH + 1 + PAD, WIDTH)))


def draw_one_pad(path: Path) -> None:
    write_resistor(path, straight(1)[0], drawn((-PAD, 0, 0, WIDTH)))


def draw_three_pads(path: Path) -> None:
    body, pads = straight(4)
    write_resistor(path, body, pads + drawn((WIDTH, WIDTH, 2 * WIDTH, WIDTH + PAD)))


@pytest.mark.parametrize("draw, message", [
    (draw_missing, "GDS file not found"),
    (draw_no_metal, f"nothing on {tech.MET2.name} "),
    (draw_no_marker, f"nothing on {tech.MET2_RESISTOR.name} "),
    (draw_marker_off_metal, "covers no metal"),
    (draw_garbled, "is not a GDS file"),
    (draw_open, "2 separate pieces"),
    (draw_one_pad, "meets 1 pads"),
    (draw_three_pads, "meets 3 pads"),
], ids=["missing", "no_metal", "no_marker", "marker_off_metal", "garbled", "open",
        "one_pad", "three_pads"])
def test_drawing_that_cannot_be_solved_raises(tmp_path, draw, message):
    path = tmp_path / "resistor.gds"
    draw(path)
    with pytest.raises(field.FieldError) as caught:
        field.field_squares(field.read_strip(path), COARSE_STEPS)
    print(f"{draw.__name__}: {caught.value}")
    assert message in str(caught.value)


# Convergence checks

def test_grids_further_apart_than_the_tolerance_fail(l_bend_solve, monkeypatch):
    strip, result = l_bend_solve
    difference = abs(result.solutions[1].squares - result.solutions[2].squares)
    print(f"L-bend: the two finest grids differ by {difference:.6f} squares")

    # Replay the L-bend's own grids, since the solve is deterministic and takes seconds
    grids = {solution.step: solution for solution in result.solutions}
    monkeypatch.setattr(field, "solve", lambda strip, step: grids[step])

    with pytest.raises(field.FieldError, match="the two finest grids differ"):
        field.field_squares(strip, tolerance=difference * 0.999)
    passed = field.field_squares(strip, tolerance=difference * 1.001)
    assert passed.squares == result.squares


def power_law(value: float, scale: float, order: float) -> dict[float, float]:
    """Squares of value + scale h^order on each default step h."""
    return {step: value + scale * step ** order for step in field.STEPS}


@pytest.mark.parametrize("order, passes", [
    (field.ORDER_RANGE[0] - 0.01, False),
    (field.ORDER_RANGE[0] + 0.01, True),
    (field.ORDER_RANGE[1] - 0.01, True),
    (field.ORDER_RANGE[1] + 0.01, False),
], ids=["below_low", "above_low", "below_high", "above_high"])
def test_order_range_is_held(unit_strip, monkeypatch, order, passes):
    replay(monkeypatch, power_law(5.0, -0.05, order))
    if passes:
        result = field.field_squares(unit_strip)
        print(f"order {order:.2f}: passed at {result.order:.4f}")
        assert result.order == pytest.approx(order, abs=1e-9)
    else:
        with pytest.raises(field.FieldError, match="outside") as caught:
            field.field_squares(unit_strip)
        print(f"order {order:.2f}: {caught.value}")


@pytest.mark.parametrize("squares", [(5.0, 5.01, 5.005), (5.01, 5.0, 5.005)],
                         ids=["rising_then_falling", "falling_then_rising"])
def test_grids_that_do_not_converge_fail(unit_strip, monkeypatch, squares):
    replay(monkeypatch, dict(zip(field.STEPS, squares)))
    with pytest.raises(field.FieldError, match="do not converge") as caught:
        field.field_squares(unit_strip)
    print(caught.value)


def test_extrapolation_by_hand(unit_strip, monkeypatch):
    """a + c h^p on h, h/2 and h/4 extrapolates to a, here for the re-entrant corner's 4/3."""
    replay(monkeypatch, power_law(7.5, -0.3, 4 / 3))
    result = field.field_squares(unit_strip)
    print(f"extrapolated {result.squares:.9f} squares at order {result.order:.6f}")
    assert result.order == pytest.approx(4 / 3, abs=1e-9)
    assert result.squares == pytest.approx(7.5, abs=1e-9)


def test_grids_that_agree_exactly_give_their_value(unit_strip, monkeypatch):
    replay(monkeypatch, dict(zip(field.STEPS, (5.01, 5.0, 5.0))))
    result = field.field_squares(unit_strip)
    print(f"{result.squares} squares, order {result.order}")
    assert result.squares == 5.0


@pytest.mark.parametrize("squares", [
    (1 + 1.1e-15, 1 + 1.43e-13, 1 + 9.53e-13),
    (4 - 2.03e-12, 4 - 4.34e-12, 4 + 1.34e-11),
], ids=["1_square", "4_squares"])
def test_grids_that_agree_to_round_off_give_their_value(unit_strip, monkeypatch, squares):
    """The squares that the default grids gave for straight strips of 1 and 4 squares."""
    replay(monkeypatch, dict(zip(field.STEPS, squares)))
    result = field.field_squares(unit_strip)
    print(f"{result.squares} squares, order {result.order}")
    assert result.squares == pytest.approx(round(squares[-1]), abs=STRAIGHT_TOLERANCE)


def test_uneven_steps_are_refused_or_extrapolated_right(unit_strip, monkeypatch):
    """a + c h^p on 0.25, 0.125 and 0.1 um, which do not halve."""
    steps = (0.25, 0.125, 0.1)
    replay(monkeypatch, {step: 7.5 - 0.3 * step ** (4 / 3) for step in steps})
    try:
        result = field.field_squares(unit_strip, steps)
    except field.FieldError as refused:
        print(refused)
        return
    print(f"extrapolated {result.squares:.6f} squares at order {result.order:.3f}")
    assert result.squares == pytest.approx(7.5, abs=1e-6)


@pytest.mark.parametrize("steps", [(0.25, 0.125), (0.25, 0.125, 0.0625, 0.03125)],
                         ids=["two", "four"])
def test_extrapolation_needs_three_grids(unit_strip, steps):
    with pytest.raises(field.FieldError, match="needs three") as caught:
        field.field_squares(unit_strip, steps)
    print(caught.value)


# Current, power and resistance

def test_current_and_power_density_of_a_straight_strip(straight_strips):
    """0.2 A across 11.1 um, and the tt sheet times its square, about 40.4 W/mm2."""
    strips, solve_once = straight_strips
    squares = 4
    solution = solve_once(strips[squares], field.STEPS[-1])
    current = heater.PULSE_CURRENT
    sheet = heater.CARD["tt"].resistance(1, WIDTH)
    density = current / WIDTH
    power_density = sheet * density ** 2
    body_area = squares * WIDTH ** 2
    print(f"{current} A: {solution.peak_current_density(current) * 1e3:.4f} mA/um at the "
          f"peak, {density * 1e3:.4f} mA/um by hand, {power_density * 1e6:.3f} W/mm2")
    assert power_density * 1e6 == pytest.approx(40.4, abs=0.05)
    assert np.abs(solution.current_density(current) / density - 1).max() < 1e-9

    # Check the area just below and just above the hand power density
    below = solution.area_over(current, sheet, power_density * (1 - 1e-6))
    above = solution.area_over(current, sheet, power_density * (1 + 1e-6))
    print(f"area over: {below:.3f} um2 just below, {above:.3f} um2 just above, "
          f"{body_area:.3f} um2 of body")
    assert below == pytest.approx(body_area, rel=1e-9)
    assert above == 0


@pytest.mark.parametrize("corner", field.CORNERS)
def test_resistance_at_each_corner(straight_strips, monkeypatch, corner):
    strips, solve_once = straight_strips
    monkeypatch.setattr(field, "solve", solve_once)
    card = heater.CARD[corner]
    hand = card.sheet * 10 * WIDTH / (WIDTH - 2 * card.dw)
    found = field.field_squares(strips[10]).resistance(corner)
    print(f"{corner}: {found:.6f} ohm by the field solve, {hand:.6f} ohm by hand")
    assert found == pytest.approx(hand, rel=STRAIGHT_TOLERANCE)


# Command line

def printed(name: str, stdout: str) -> float:
    found = re.findall(rf"^{name} = (\S+)$", stdout, re.M)
    assert len(found) == 1, f"{name} printed {len(found)} times:\n{stdout}"
    return float(found[0])


def run_field(path: Path, *options: str):
    print(f"running python -m intratherm.analysis.field {path.name} {' '.join(options)}")
    result = subprocess.run([sys.executable, "-m", "intratherm.analysis.field", str(path),
                             *options], cwd=ROOT, capture_output=True, text=True,
                            timeout=COMMAND_TIMEOUT_S)
    print(result.stdout, result.stderr)
    return result


def test_command_line_on_a_small_l_bend(tmp_path):
    leg = 20.0
    path = write_resistor(tmp_path / "l_bend.gds", *l_bend(leg))
    result = run_field(path, "--steps", *map(str, COARSE_STEPS))
    assert result.returncode == 0
    squares = printed("field_squares", result.stdout)
    hand = 2 * straight_squares_of_leg(leg) + CORNER_SQUARES
    assert squares == pytest.approx(hand, abs=CORNER_TOLERANCE)
    assert printed("r_tt_ohm", result.stdout) == pytest.approx(
        heater.CARD["tt"].resistance(squares, WIDTH), abs=1e-3)


def test_command_line_on_a_small_straight_strip(tmp_path):
    path = write_resistor(tmp_path / "straight.gds", *straight(1))
    result = run_field(path, "--steps", *map(str, COARSE_STEPS))
    assert result.returncode == 0
    assert printed("field_squares", result.stdout) == pytest.approx(1, abs=1e-4)
    assert printed("r_tt_ohm", result.stdout) == pytest.approx(
        heater.CARD["tt"].resistance(1, WIDTH), abs=1e-3)


def test_command_line_on_a_missing_file(tmp_path):
    result = run_field(tmp_path / "missing.gds", "--steps", *map(str, COARSE_STEPS))
    assert result.returncode == 1
    assert "field: ERROR" in result.stderr


# Slanted edges

def polygon(*points: tuple[float, float]) -> kdb.Region:
    return kdb.Region(kdb.Polygon([kdb.Point(nm(x), nm(y)) for x, y in points]))


def diagonal(squares: int) -> tuple[kdb.Region, kdb.Region]:
    """A straight strip at 45 degrees, every edge slanted, with pads at its ends. It is
    4 x sqrt(2) um wide and `squares` widths long, with every vertex on the nm grid."""
    side, length = 4.0, 8.0 * squares / 2
    body = polygon((0, 0), (length, length), (length - side, length + side), (-side, side))
    pads = (polygon((0, 0), (-side, side), (-side - 0.5, side - 0.5), (-0.5, -0.5))
            + polygon((length, length), (length + 0.5, length + 0.5),
                      (length - side + 0.5, length + side + 0.5), (length - side, length + side)))
    return body, pads


def chamfered_l_bend(leg: float) -> tuple[kdb.Region, kdb.Region]:
    """The L-bend with its outer corner cut at 45 degrees from one inner edge line to the
    other."""
    body = polygon((0, 0), (leg - WIDTH, 0), (leg, WIDTH), (leg, leg), (leg - WIDTH, leg),
                   (leg - WIDTH, WIDTH), (0, WIDTH))
    return body, drawn((-PAD, 0, 0, WIDTH), (leg - WIDTH, leg, leg, leg + PAD))


@pytest.mark.parametrize("squares", [1, 3])
def test_strip_at_45_degrees_gives_its_squares(tmp_path, squares):
    """Every cell the strip touches is cut, and a uniform field is still held exactly."""
    strip = field.read_strip(write_resistor(tmp_path / "diagonal.gds", *diagonal(squares)))
    for step in COARSE_STEPS:
        solution = field.solve(strip, step)
        print(f"{squares} squares at 45 degrees, grid {step} um: {solution.squares:.9f}")
        assert solution.squares == pytest.approx(squares, abs=STRAIGHT_TOLERANCE)


def test_chamfered_corner_agrees_on_finer_grids(tmp_path):
    """The corner square cut at 45 degrees, on the coarse and on the default grids."""
    strip = field.read_strip(write_resistor(tmp_path / "chamfer.gds",
                                            *chamfered_l_bend(U_LEG)))
    legs = 2 * straight_squares_of_leg(U_LEG)
    coarse = field.field_squares(strip, COARSE_STEPS).squares - legs
    default = field.field_squares(strip).squares - legs
    print(f"chamfered corner square: {coarse:.5f} squares on {COARSE_STEPS} um, "
          f"{default:.5f} on {field.STEPS} um")
    assert coarse == pytest.approx(default, abs=GRID_AGREEMENT)
    assert CORNER_SQUARES < default < 1
