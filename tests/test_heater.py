"""Metal-2 heater layout and resistance."""
from __future__ import annotations

import functools
import math
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from intratherm import build, tech
from intratherm.analysis import field
from intratherm.build import write_gds
from intratherm.primitives import heater
from tests.conftest import ROOT, kit_file, labels, read_layout, region

DBU_PER_UM = round(1 / tech.DBU)
BUILT = ROOT / "build/gds/heater.gds"
CONFIG = "signoff/frontend.toml"
SIM_TIMEOUT_S = 300          # a run of all corners takes a few seconds
BENCH_TOLERANCE = 0.02       # hand value against the bench
DESIGN_MARGIN = 0.01         # each reading at least this far inside the row
ESTIMATE_TOLERANCE = 0.05    # squares, the plan's bend values against the field solve
LENGTH_TOLERANCE = 0.01      # um; Magic prints l to six figures

# Kit files of the res_generic_m2 card, under $PDK_ROOT
PARAMETERS = "sky130A/libs.tech/combined/continuous/parameters_res_{skew}.spice"
MODELS = "sky130A/libs.tech/combined/continuous/models_resistors.spice"
SKEW_OF_CARD = {"tt": "nom", "ss": "high", "ff": "low"}
ROW_CORNERS = ("tt", "ss", "ff")
ROW_TEMPS = (-40, 27, 125)
ROOM = heater.ROOM
HOT_AND_COLD = ROOT / "tests/cases/heater_hot_cold.csv"

# Strip and zone, in um
WIDTH = heater.WIDTH
SPACE = tech.MET2_WIDE_SPACE
PITCH = WIDTH + SPACE
STEP = tech.GRID
BENDS = 15
U_TURNS = 1

# A zone wide enough that its shortest fifth row still leaves squares inside the row
WIDE_ZONE = (-20.32, -20.32, 36.5, 20.32)


def um(value: float) -> int:
    return round(value * DBU_PER_UM)


def with_east(east: float, zone: tuple[float, ...] = heater.ZONE) -> tuple[float, ...]:
    return (zone[0], zone[1], round(east, 6), zone[3])


def rows_hold(zone: tuple[float, ...]) -> float:
    """Magic's squares with the fifth row running to the east edge, by hand.

    Nine runs cross the zone's width and the slot that the west rows stand off it, and
    eight its height. The widths, pitches and the U-turn's step add up to 18 w + 54 p along
    the centre line, which ends in the two pads.
    """
    across, up = zone[2] - zone[0] + SPACE, zone[3] - zone[1]
    return (9 * across + 8 * up + 18 * WIDTH + 54 * PITCH - 2 * heater.PAD) / WIDTH


def least_fifth_row(zone: tuple[float, ...]) -> float:
    """Magic's squares with the fifth row cut to one and a half widths and the pad past its
    bend, by hand."""
    across, up = zone[2] - zone[0] + SPACE, zone[3] - zone[1]
    return (8 * across + 8 * up + 18 * WIDTH + 49 * PITCH - heater.PAD) / WIDTH


# Squares at each end of the row. The extraction at ss reads highest, and the silicon
# estimate at ff with the card's tref read literally reads lowest.
ROW_HIGH_SQUARES = heater.ROW_OHM[1] / heater.CARD["ss"].resistance(1, WIDTH)
ROW_LOW_SQUARES = (heater.ROW_OHM[0] / (heater.CARD["ff"].resistance(1, WIDTH)
                                        * heater.tref_factor())
                   + BENDS * (1 - heater.CORNER_SQUARES)
                   + U_TURNS * (2 + SPACE / WIDTH - heater.U_TURN_SQUARES))

# East edges that keep the default strip inside the row. Each um moves nine rows.
ROW_EAST_LIMITS = (
    math.ceil((heater.ZONE[2] - (rows_hold(heater.ZONE) - ROW_LOW_SQUARES) * WIDTH / 9)
              / STEP - 1e-9) * STEP,
    math.floor((heater.ZONE[2] + (ROW_HIGH_SQUARES - rows_hold(heater.ZONE)) * WIDTH / 9)
               / STEP + 1e-9) * STEP,
)


def suggested_east(error: ValueError) -> float:
    found = re.search(r"move its east edge to at (?:least|most) (\S+) um", str(error))
    assert found, f"no east edge suggested in: {error}"
    return float(found.group(1))


def zone_for(squares: float) -> tuple[float, ...]:
    """The default zone, or the one whose east edge the generator's error suggests."""
    try:
        heater.plan(squares=squares)
    except ValueError as error:
        return with_east(suggested_east(error))
    return heater.ZONE


def marker(layout, top) -> kdb.Region:
    return region(layout, top, tech.MET2_RESISTOR)


def spice_number(text: str) -> float:
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+\d.eE]+)(meg|[fpnumk])?", text.lower())
    assert match, f"not a SPICE number: {text!r}"
    return float(match.group(1)) * scale.get(match.group(2), 1)


def ngspice_factor(temp: float) -> float:
    """The card's temperature factor as ngspice applies it, about 27 C, for it reads no tref."""
    return 1 + heater.TC1 * (temp - ROOM) + heater.TC2 * (temp - ROOM) ** 2


def kit_card(skew: str, corner_factor: float = 1.0) -> heater.Card:
    """Sheet resistance and edge loss of res_generic_m2, worked out from the kit's text."""
    parameters = kit_file(PARAMETERS.format(skew=skew)).read_text()
    models = kit_file(MODELS).read_text()

    # Check that the card still takes dw from the two parameters
    card = re.search(r"^\.model sky130_fd_pr__res_generic_m2 r .*$", models, re.M)
    assert card, "no res_generic_m2 card in the kit's resistor models"
    assert 'dw = {"-sw_m2_dw/2-m2_dw/2"}' in card.group(0), card.group(0)
    assert "rsh = {sw_sky130_fd_pr__res_generic_m2_rs}" in card.group(0), card.group(0)

    def skewed(name: str) -> float:
        found = re.search(rf"^\.param {name} = \{{([-\d.e]+)\+corner_factor\*([-\d.e]+)\}}",
                          parameters, re.M)
        assert found, f"no {name} in parameters_res_{skew}.spice"
        return float(found.group(1)) + corner_factor * float(found.group(2))

    sheet = skewed("sw_sky130_fd_pr__res_generic_m2_rs")
    sw_dw = skewed("sw_m2_dw") * 1e6
    m2_dw = float(re.search(r"^\+ m2_dw = (-?[\d.]+)u", models, re.M).group(1))
    return heater.Card(sheet, -sw_dw / 2 - m2_dw / 2)


def crossings(strip: kdb.Region, side: str, zone: kdb.Box, outline: kdb.Box) -> dict[int, int]:
    """Runs crossed by every straight way out through one side, against the nm of the side
    that sees each count."""
    bands = {"north": kdb.Box(zone.left, zone.top, zone.right, outline.top),
             "south": kdb.Box(zone.left, outline.bottom, zone.right, zone.bottom),
             "east": kdb.Box(zone.right, zone.bottom, outline.right, zone.top),
             "west": kdb.Box(outline.left, zone.bottom, zone.left, zone.top)}
    band = bands[side]
    across = side in ("north", "south")
    inside = strip & kdb.Region(band)

    # Cut the side where any run starts or ends, so that one path stands for each piece
    cuts = {band.left, band.right} if across else {band.bottom, band.top}
    for polygon in inside.each():
        for point in polygon.each_point_hull():
            cuts.add(point.x if across else point.y)
    cuts = sorted(cuts)
    seen: dict[int, int] = {}
    for start, end in zip(cuts, cuts[1:]):
        path = (kdb.Box(start, band.bottom, start + 1, band.top) if across
                else kdb.Box(band.left, start, band.right, start + 1))
        runs = (kdb.Region(path) & inside).count()
        seen[runs] = seen.get(runs, 0) + end - start
    return seen


@pytest.fixture(scope="session")
def heater_layout(tmp_path_factory):
    """The heater written to a scratch folder and read back with klayout.db."""
    path = write_gds(heater.heater(), tmp_path_factory.mktemp("gds") / "heater.gds")
    return (*read_layout(path), path)


@pytest.fixture(scope="module")
def bench_runs(tmp_path_factory):
    """The heater bench on the extracted build/gds/heater.gds, run by signoff into a scratch
    folder at every corner and temperature that the row names. Returns each run's folder and
    printed r_ohm, by corner and temperature."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH, so the heater bench cannot run")
    if not BUILT.is_file():
        pytest.fail(f"{BUILT.relative_to(ROOT)} is missing: run `make gds` first")
    out = tmp_path_factory.mktemp("heater_sim")
    command = ["signoff", "sim", CONFIG, "heater", "--out", str(out)]
    print(f"running {' '.join(command)}")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                            timeout=SIM_TIMEOUT_S)
    print(result.stdout)

    # Read every run that printed, so that a missed row still reaches the tests below
    runs = {}
    for log in sorted(out.glob("spec/heater/*/run.log")):
        found = re.fullmatch(r"(.+)_temp_(-?\d+)", log.parent.name)
        assert found, f"{log.parent.name}: no corner and temperature in the run's folder"
        printed = re.findall(r"^r_ohm = (\S+)$", log.read_text(), re.M)
        assert len(printed) == 1, f"{log}: r_ohm printed {len(printed)} times"
        runs[found.group(1), int(found.group(2))] = (log.parent, float(printed[0]))
    missing = [f"{corner} {temp} C" for corner in ROW_CORNERS for temp in ROW_TEMPS
               if (corner, temp) not in runs]
    assert not missing, (f"no heater run at {', '.join(missing)} under {out} (signoff exit "
                         f"{result.returncode}):\n{result.stdout}\n{result.stderr}")
    return runs


def room_runs(bench_runs) -> dict[str, tuple]:
    """Each corner's run at room temperature."""
    return {corner: run for (corner, temp), run in bench_runs.items() if temp == ROOM}


def extracted_device(bench_runs) -> tuple[str, float, float]:
    """Model, w and l of the one resistor that Magic extracts between H1 and H2."""
    folder, _ = bench_runs["tt", ROOM]
    netlist = (folder / "cells.spice").read_text()
    devices = re.findall(r"^R\S+ (\S+) (\S+) (\S+) w=(\S+) l=(\S+)", netlist, re.M)
    print(f"extracted: {devices}")
    assert len(devices) == 1, f"expected one resistor, found {devices}"
    first, second, device, width, length = devices[0]
    assert {first, second} == {"H1", "H2"}, f"resistor runs from {first} to {second}"
    return device, spice_number(width), spice_number(length)


# Resistance

def test_card_values_are_the_kits():
    for corner, skew in SKEW_OF_CARD.items():
        card = kit_card(skew)
        print(f"{corner}: rsh {card.sheet:.4f} ohm/sq, dw {card.dw:.4f} um per edge")
        assert card.sheet == pytest.approx(heater.CARD[corner].sheet, abs=1e-9)
        assert card.dw == pytest.approx(heater.CARD[corner].dw, abs=1e-9)


def test_temperature_coefficients_and_tref_are_the_kits():
    models = kit_file(MODELS).read_text()
    card = re.search(r"^\.model sky130_fd_pr__res_generic_m2 r .*$", models, re.M)
    assert card, "no res_generic_m2 card in the kit's resistor models"
    line = card.group(0)
    assert "tc1 = {tc1sky130_fd_pr__res_generic_m2}" in line, line
    assert "tc2 = {tc2sky130_fd_pr__res_generic_m2}" in line, line
    tref = re.search(r"\btref = ([-\d.e]+)", line)
    assert tref, f"no tref on the card: {line}"

    # Read each coefficient from its own parameter line
    found = {}
    for term in ("tc1", "tc2"):
        value = re.search(rf"^\.param\s+{term}sky130_fd_pr__res_generic_m2\s*=\s*([-\d.e]+)\s*$",
                          models, re.M)
        assert value, f"no {term}sky130_fd_pr__res_generic_m2 in the kit's resistor models"
        found[term] = float(value.group(1))
    print(f"kit: tc1 {found['tc1']}, tc2 {found['tc2']}, tref {tref.group(1)}")
    assert found["tc1"] == pytest.approx(heater.TC1, rel=1e-12)
    assert found["tc2"] == pytest.approx(heater.TC2, rel=1e-12)
    assert float(tref.group(1)) == heater.TREF == 30.0


def test_tref_factor_by_hand():
    # 1 + 3.161e-3 x (27 - 30) - 7.272e-7 x (27 - 30)^2 = 1 - 0.009483 - 0.0000065448
    factor = heater.tref_factor()
    print(f"tref factor at {heater.ROOM} C: {factor:.7f}")
    assert factor == pytest.approx(0.9905104552, abs=1e-10)
    assert factor == pytest.approx(0.99051, abs=5e-6)
    assert heater.tref_factor(heater.TREF) == 1


def test_magic_extracts_one_device_from_h1_to_h2(bench_runs):
    device, width, _ = extracted_device(bench_runs)
    assert device == heater.DEVICE
    assert width == pytest.approx(WIDTH, abs=tech.GRID)


def test_plan_length_is_magics_extracted_l(bench_runs):
    """Magic counts a sharp bend along its centre line, so its l is the plan's length."""
    _, _, length = extracted_device(bench_runs)
    plan = heater.plan()
    print(f"extracted l {length} um, plan {plan.length:.3f} um")
    assert length == pytest.approx(plan.length, abs=LENGTH_TOLERANCE)


def test_bench_agrees_with_the_hand_value_at_each_corner(bench_runs):
    """rsh x squares x w / (w - 2 dw) from the kit's card and the squares read off the built
    GDS, times the card's temperature factor about 27 C, against the r_ohm that the bench
    printed at each corner and temperature."""
    layout, top = read_layout(BUILT)
    squares = marker(layout, top).area() / um(WIDTH) ** 2
    print(f"built heater: {squares:.3f} squares of {WIDTH} um")
    for (corner, temp), (folder, printed) in sorted(bench_runs.items()):
        deck = (folder / "run.sp").read_text()
        skew = re.search(r"parameters_res_(nom|high|low)\.spice", deck).group(1)
        corner_factor = float(re.search(r"^\.param corner_factor=(\S+)", deck, re.M).group(1))
        hand = (kit_card(skew, corner_factor).resistance(squares, WIDTH)
                * ngspice_factor(temp))
        print(f"{corner} {temp} C: res {skew}, bench {printed:.4f} ohm, hand {hand:.4f} ohm")
        assert printed == pytest.approx(hand, rel=BENCH_TOLERANCE), (corner, temp)


def test_ngspice_factor_by_hand():
    # 1 + 3.161e-3 x 98 - 7.272e-7 x 98^2 and 1 - 3.161e-3 x 67 - 7.272e-7 x 67^2
    hot, cold = ngspice_factor(125), ngspice_factor(-40)
    print(f"card factor about 27 C: {hot:.6f} at 125 C, {cold:.6f} at -40 C")
    assert hot == pytest.approx(1.3027940, abs=1e-7)
    assert cold == pytest.approx(0.7849486, abs=1e-7)
    assert ngspice_factor(ROOM) == 1


def test_bench_meets_the_row_at_room_temperature(bench_runs):
    low, high = heater.ROW_OHM
    for corner, (_, printed) in sorted(room_runs(bench_runs).items()):
        print(f"{corner}: {printed:.4f} ohm, row {low} to {high} ohm")
        assert low <= printed <= high, f"{corner}: {printed} ohm"


def test_bench_lies_one_percent_inside_the_row_at_room_temperature(bench_runs):
    low, high = heater.ROW_OHM
    for corner, (_, printed) in sorted(room_runs(bench_runs).items()):
        margin = min(printed / low - 1, 1 - printed / high)
        print(f"{corner}: {printed:.4f} ohm, {margin * 100:.3f} % inside the row")
        assert margin >= DESIGN_MARGIN, corner


# Hot and cold: the row at -40 and 125 C

def read_hot_and_cold(path: Path) -> list[tuple[str, int, str]]:
    """Corner, temperature and the row's expected outcome of each case in the file."""
    lines = path.read_text().splitlines()
    if not lines or lines[0] != "corner,temp_c,row":
        raise ValueError(f"{path}: first line must be 'corner,temp_c,row'")
    cases = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if (len(fields) != 3 or fields[0] not in ROW_CORNERS
                or not re.fullmatch(r"-?\d+", fields[1]) or int(fields[1]) not in ROW_TEMPS
                or fields[2] not in ("holds", "misses")):
            raise ValueError(f"{path}:{number}: not a case: {line!r}")
        cases.append((fields[0], int(fields[1]), fields[2]))
    if not cases:
        raise ValueError(f"{path}: no cases")
    return cases


def hot_and_cold_params() -> list:
    """The cases as test parameters. A case that misses the row is an expected failure,
    and a strict one, so that a heater that meets the row there fails until the case says so."""
    return [pytest.param(corner, temp, id=f"{corner}_{temp}C", marks=[pytest.mark.xfail(
                strict=True, reason="listed miss: metal 2's temperature coefficient takes the "
                "heater out of the row, see signoff/pending")] if row == "misses" else [])
            for corner, temp, row in read_hot_and_cold(HOT_AND_COLD)]


@pytest.mark.parametrize("corner, temp", hot_and_cold_params())
def test_bench_meets_the_row_hot_and_cold(bench_runs, corner, temp):
    low, high = heater.ROW_OHM
    _, printed = bench_runs[corner, temp]
    print(f"{corner} {temp} C: {printed:.4f} ohm, row {low} to {high} ohm")
    assert low <= printed <= high, f"{corner} {temp} C: {printed} ohm"


def test_no_strip_length_holds_the_row_hot_and_cold(bench_runs):
    """A longer or shorter strip scales every value alike, so the card's temperature factor
    fixes each corner's ratio from -40 to 125 C, and the best any length can do is to lie
    the square root of (highest / lowest) / (20.4 / 13.6) outside both limits."""
    low, high = heater.ROW_OHM
    hand = ngspice_factor(125) / ngspice_factor(-40)
    for corner in ROW_CORNERS:
        ratio = bench_runs[corner, 125][1] / bench_runs[corner, -40][1]
        print(f"{corner}: R(125 C)/R(-40 C) = {ratio:.4f}, hand {hand:.4f}, row {high / low}")
        assert ratio == pytest.approx(hand, rel=1e-4), corner
        assert ratio > high / low, corner
    values = [bench_runs[corner, temp][1] for corner in ROW_CORNERS for temp in ROW_TEMPS]
    spread = max(values) / min(values)
    floor = math.sqrt(spread / (high / low))
    print(f"highest / lowest {spread:.4f}: at best {floor:.4f} times outside each limit")
    assert spread == pytest.approx(2.2706, abs=5e-4)
    assert floor == pytest.approx(1.2303, abs=5e-4)


def test_hot_and_cold_cases_name_each_corner_hot_and_cold():
    cases = read_hot_and_cold(HOT_AND_COLD)
    print(f"{HOT_AND_COLD.relative_to(ROOT)}: {cases}")
    assert sorted((corner, temp) for corner, temp, _ in cases) == sorted(
        (corner, temp) for corner in ROW_CORNERS for temp in (-40, 125))


@pytest.mark.parametrize("text, words", [
    ("", "first line"),
    ("corner,temp,row\ntt,-40,holds\n", "first line"),
    ("corner,temp_c,row\n", "no cases"),
    ("corner,temp_c,row\ntt,-40\n", "not a case"),
    ("corner,temp_c,row\nnokit,-40,holds\n", "not a case"),
    ("corner,temp_c,row\ntt,85,holds\n", "not a case"),
    ("corner,temp_c,row\ntt,-4O,holds\n", "not a case"),
    ("corner,temp_c,row\ntt,125,fails\n", "not a case"),
])
def test_a_garbled_case_file_fails(tmp_path, text, words):
    path = tmp_path / "cases.csv"
    path.write_text(text)
    with pytest.raises(ValueError, match=words):
        read_hot_and_cold(path)


def test_a_missing_case_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_hot_and_cold(tmp_path / "absent.csv")


# Silicon: the field solve of the built heater

@pytest.fixture(scope="module")
def silicon():
    """The field solve of build/gds/heater.gds on the default grids, about two minutes."""
    if not BUILT.is_file():
        pytest.fail(f"{BUILT.relative_to(ROOT)} is missing: run `make gds` first")
    print(f"solving {BUILT.relative_to(ROOT)} on grids {field.STEPS} um")
    return field.field_squares(field.read_strip(BUILT))


def silicon_readings(result: field.Result) -> dict[str, float]:
    return {f"{corner}{' tref' if literal else ''}": result.resistance(corner, literal)
            for corner in ROW_CORNERS for literal in (False, True)}


def test_silicon_lies_inside_the_row_at_each_corner(silicon):
    """Magic's count keeps the row by itself; this holds the metal as drawn to it as well,
    with the card's value and with its tref read literally."""
    low, high = heater.ROW_OHM
    for name, value in silicon_readings(silicon).items():
        print(f"{name}: {value:.4f} ohm from {silicon.squares:.4f} squares")
        assert low <= value <= high, f"{name}: {value:.4f} ohm on silicon, outside the row"


def test_silicon_lies_one_percent_inside_the_row(silicon):
    low, high = heater.ROW_OHM
    for name, value in silicon_readings(silicon).items():
        margin = min(value / low - 1, 1 - value / high)
        print(f"{name}: {value:.4f} ohm, {margin * 100:.3f} % inside the row")
        assert margin >= DESIGN_MARGIN, name


def test_field_solve_agrees_with_the_plans_bend_values(silicon):
    """The plan's silicon estimate, from one field value per bend and per U-turn, against
    the solve of the whole strip: a second method for the figure that the row cannot see."""
    plan = heater.plan()
    print(f"field solve {silicon.squares:.4f} squares, plan estimate "
          f"{plan.silicon_squares:.4f}, Magic {plan.squares:.4f}")
    assert silicon.squares == pytest.approx(plan.silicon_squares, abs=ESTIMATE_TOLERANCE)
    assert silicon.squares < plan.squares


def test_drawn_plan_has_fifteen_bends_and_one_u_turn():
    plan = heater.plan()
    turns = sum(1 for a, b, c in zip(plan.points, plan.points[1:], plan.points[2:])
                if (a[0] == b[0]) != (b[0] == c[0]))
    print(f"{len(plan.points)} points, {turns} turns of direction: {plan.bends} bends, "
          f"{plan.u_turns} U-turn")
    assert plan.bends == BENDS
    assert plan.u_turns == U_TURNS
    assert turns == BENDS + 2 * U_TURNS


def test_silicon_squares_by_hand():
    """Each bend gives back 1 - 0.559 = 0.441 squares and the U-turn 2 + 0.28/11.1 - 0.995."""
    plan = heater.plan()
    hand = plan.squares - BENDS * 0.441 - U_TURNS * (2 + 0.28 / 11.1 - 0.995)
    print(f"{plan.squares:.3f} squares as Magic counts them, {plan.silicon_squares:.3f} "
          f"in silicon, {hand:.3f} by hand")
    assert plan.silicon_squares == pytest.approx(hand, abs=1e-9)


def test_default_strip_fills_the_rows_to_the_east_edge(heater_layout):
    layout, top, _ = heater_layout
    plan = heater.plan()
    print(f"plan {plan.squares:.4f} squares, rows hold {rows_hold(heater.ZONE):.4f} by hand")
    assert plan.squares == pytest.approx(rows_hold(heater.ZONE), abs=1e-9)
    assert plan.points[-1][0] == pytest.approx(plan.outer[2], abs=1e-9)
    assert um(plan.points[-1][0]) == top.bbox().right


# Pulse rating

def test_metal_area_meets_the_pulse_rating(heater_layout):
    layout, top, _ = heater_layout
    area = region(layout, top, tech.MET2).area() / DBU_PER_UM ** 2
    plan = heater.plan()
    power = heater.PULSE_CURRENT ** 2 * heater.CARD["tt"].resistance(plan.squares, plan.width)
    density = power / area
    print(f"metal 2: {area:.1f} um2 (at least {heater.MIN_METAL_AREA:.1f} um2), "
          f"{power:.3f} W at {heater.PULSE_CURRENT} A, {density * 1e6:.2f} W/mm2")
    assert area >= heater.MIN_METAL_AREA
    assert density <= heater.MAX_POWER_DENSITY


def test_metal_area_by_hand(heater_layout):
    """The strip is uniform, so its area is its centre line, pads included, times its width."""
    layout, top, _ = heater_layout
    area = region(layout, top, tech.MET2).area() / DBU_PER_UM ** 2
    plan = heater.plan()
    hand = (plan.length + 2 * heater.PAD) * plan.width
    print(f"metal 2: {area:.2f} um2, by hand {hand:.2f} um2")
    assert area == pytest.approx(hand, rel=1e-6)


def test_strip_is_nowhere_narrower_than_the_rule(heater_layout):
    layout, top, _ = heater_layout
    strip = region(layout, top, tech.MET2)
    least = heater.least_width()
    assert strip.width_check(um(least)).is_empty(), f"metal 2 narrower than {least} um"

    # Measure the drawn width: nothing under it, something under it plus one grid step
    body = marker(layout, top)
    assert body.width_check(um(WIDTH)).is_empty()
    assert not body.width_check(um(WIDTH + tech.GRID)).is_empty()
    print(f"drawn width {WIDTH} um, {heater.heat_flux(WIDTH) * 1e6:.2f} W/mm2; "
          f"the rule asks for at least {least} um")
    assert heater.heat_flux(WIDTH) <= heater.MAX_POWER_DENSITY


def test_least_width_by_hand():
    # w (w - 0.039) = 0.2^2 x 0.124 / 41e-6 = 120.98 um2, so w = 11.019 um, 11.02 on the grid
    least = heater.least_width()
    print(f"least width {least} um, {heater.heat_flux(least) * 1e6:.3f} W/mm2")
    assert least == pytest.approx(11.02, abs=1e-9)
    assert heater.heat_flux(11.02) <= heater.MAX_POWER_DENSITY < heater.heat_flux(11.015)


def test_outer_area_by_hand(heater_layout):
    """Four rows on the west, north and east and five on the south, with a slot between
    each pair and one between the zone and the west rows:
    (east - west + 8 w + 7 g) x (north - south + 9 w + 7 g)."""
    layout, top, _ = heater_layout
    outline = top.dbbox()
    west, south, east, north = heater.ZONE
    assert outline.width() == pytest.approx(east - west + 8 * WIDTH + 7 * SPACE, abs=1e-6)
    assert outline.height() == pytest.approx(north - south + 9 * WIDTH + 7 * SPACE, abs=1e-6)
    area = outline.width() * outline.height()
    print(f"outer {outline.width():.3f} x {outline.height():.3f} um = {area:.0f} um2")
    assert area == pytest.approx(heater.plan().outer_area, rel=1e-9)
    assert (outline.left, outline.bottom, outline.right, outline.top) == pytest.approx(
        heater.plan().outer, abs=1e-6)


# Layout

def test_zone_is_clear_of_the_strip(heater_layout):
    layout, top, _ = heater_layout
    zone = kdb.Region(kdb.Box(*(um(edge) for edge in heater.ZONE)))
    for layer in (tech.MET2, tech.MET2_RESISTOR):
        inside = zone & region(layout, top, layer)
        print(f"{layer.name} inside the zone: {inside.area()} nm2")
        assert inside.is_empty(), layer.name


def test_zone_is_lined_on_every_side(heater_layout):
    """Just outside each side of the zone, the strip runs the whole length of the side. The
    west rows stand one slot off the zone, so that the U-turn's slot opens outside it."""
    layout, top, _ = heater_layout
    west, south, east, north = (um(edge) for edge in heater.ZONE)
    strip = region(layout, top, tech.MET2)
    slot = um(SPACE)

    # Look along a line just outside each side
    sides = {"north": kdb.Box(west, north, east, north + 1),
             "south": kdb.Box(west, south - 1, east, south),
             "east": kdb.Box(east, south, east + 1, north),
             "west": kdb.Box(west - slot - 1, south, west - slot, north)}
    bare = {}
    for side, line in sides.items():
        gaps = kdb.Region(line) - strip
        bare[side] = [(gap.bbox().left, gap.bbox().bottom, gap.bbox().width(),
                       gap.bbox().height()) for gap in gaps.each()]
        print(f"{side}: gaps (x, y, width, height) {bare[side]} nm")
    assert bare == {side: [] for side in sides}


def test_strip_encircles_the_zone(heater_layout):
    """Beside each corner of the zone, a way out crosses at least one run per row."""
    layout, top, _ = heater_layout
    strip = region(layout, top, tech.MET2)
    outline = top.bbox()
    west, south, east, north = (um(edge) for edge in heater.ZONE)
    near = um(1)

    # Pass one um inside each corner, clockwise from the north-east
    paths = {
        "north": kdb.Box(east - near, north, east - near + 1, outline.top),
        "east": kdb.Box(east, south + near, outline.right, south + near + 1),
        "south": kdb.Box(west + near, outline.bottom, west + near + 1, south),
        "west": kdb.Box(outline.left, north - near, west, north - near + 1),
    }
    for side, path in paths.items():
        runs = (kdb.Region(path) & strip).count()
        print(f"{side}: {runs} runs")
        assert runs >= heater.ROWS, side


def test_every_way_out_of_the_zone_crosses_four_runs(heater_layout):
    """Every straight way out of the zone crosses at least four runs. The west, north and
    east sides see their four rows. The south sees its five rows, or four where a way out
    passes through the U-turn, whose step across the slot joins the two inner rows."""
    layout, top, _ = heater_layout
    strip = region(layout, top, tech.MET2)
    zone = kdb.Box(*(um(edge) for edge in heater.ZONE))
    fewest = {}
    for side in ("north", "east", "south", "west"):
        seen = crossings(strip, side, zone, top.bbox())
        fewest[side] = min(seen)
        print(f"{side}: " + ", ".join(f"{runs} runs over {span} nm"
                                      for runs, span in sorted(seen.items())))
    short = {side: runs for side, runs in fewest.items() if runs < heater.ROWS}
    assert not short, f"fewer than {heater.ROWS} runs: {short}"


@pytest.mark.parametrize("zone, squares", [
    (heater.ZONE, None),
    (heater.ZONE, ROW_LOW_SQUARES + STEP / WIDTH),
    (zone_for(ROW_HIGH_SQUARES - STEP / WIDTH), ROW_HIGH_SQUARES - STEP / WIDTH),
    (WIDE_ZONE, least_fifth_row(WIDE_ZONE)),
], ids=["default", "row_low", "row_high", "least_fifth_row"])
def test_bends_lie_at_least_one_width_apart(zone, squares):
    """Magic counts squares short where two corner squares overlap, so no run between two
    bends may be shorter than the width, and the fifth row runs at least one width of body
    past its corner square before the pad."""
    plan = heater.plan(zone=zone, squares=squares)
    inner = list(zip(plan.points[1:-1], plan.points[2:-1]))
    shortest = min(math.dist(a, b) for a, b in inner)
    fifth = math.dist(plan.points[-2], plan.points[-1])
    print(f"zone {zone}, {plan.squares:.3f} squares: shortest run between bends "
          f"{shortest:.3f} um, fifth row {fifth:.3f} um")
    assert shortest >= plan.width
    assert fifth >= 1.5 * plan.width + heater.PAD - 1e-9


def test_marker_covers_all_but_the_two_pads(heater_layout):
    layout, top, _ = heater_layout
    strip = region(layout, top, tech.MET2)
    body = marker(layout, top)
    outline = top.bbox()
    assert (body - strip).is_empty()
    pads = [pad.bbox() for pad in (strip - body).each()]
    print(f"pads {pads}")
    assert len(pads) == 2
    for pad in pads:
        assert pad.area() == um(heater.PAD) * um(WIDTH)

    # Find H1's pad at the foot of the outer west row, H2's at the east end of the fifth row
    h1 = [pad for pad in pads if pad.left == outline.left]
    h2 = [pad for pad in pads if pad.right == outline.right]
    assert len(h1) == 1 and h1[0].bottom == outline.bottom
    assert h1[0].height() == um(heater.PAD)
    assert len(h2) == 1 and h2[0].width() == um(heater.PAD)


def test_ports_are_labelled_on_the_pads_in_the_top_cell(heater_layout):
    layout, top, _ = heater_layout
    found = labels(layout, top, tech.MET2_LABEL)
    pads = region(layout, top, tech.MET2) - marker(layout, top)
    for port in ("H1", "H2"):
        assert port in found, f"{port} not labelled on met2"
        point = found[port]
        print(f"{port} at ({point.x}, {point.y})")
        x, y = um(point.x), um(point.y)
        spot = kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1))
        assert (spot - pads).is_empty(), f"{port} label is off its pad"


def test_schematic_is_the_drawn_device():
    text = (ROOT / "cells/heater.spice").read_text()
    ports = re.search(r"^\.subckt heater (.+)$", text, re.M).group(1).split()
    devices = re.findall(r"^R\S+ H1 H2 (\S+) w=(\S+) l=(\S+)$", text, re.M)
    config = (ROOT / "signoff/frontend.toml").read_text()
    print(f"schematic: {devices}, plan l {heater.plan().length:.3f} um")
    assert ports == ["H1", "H2"]
    assert re.search(r'name = "heater"\nports = "H1 H2"', config)
    assert len(devices) == 1
    device, width, length = devices[0]
    assert device == heater.DEVICE
    assert float(width) == pytest.approx(WIDTH, abs=1e-9)
    assert float(length) == pytest.approx(heater.plan().length, abs=0.005)


def test_built_heater_is_the_generators(heater_layout):
    """The GDS that signoff extracts is the generator's present output."""
    if not BUILT.is_file():
        pytest.fail(f"{BUILT.relative_to(ROOT)} is missing: run `make gds` first")
    fresh, fresh_top, _ = heater_layout
    built, built_top = read_layout(BUILT)
    for layer in (tech.MET2, tech.MET2_RESISTOR):
        difference = region(fresh, fresh_top, layer) ^ region(built, built_top, layer)
        print(f"{layer.name}: {difference.area()} nm2 differ")
        assert difference.is_empty(), f"{BUILT} differs on {layer.name}: run `make gds`"


# Parameter errors

@pytest.mark.parametrize("parameters, words", [
    ({"zone": 40.64}, r"zone must be \(west, south, east, north\)"),
    ({"zone": list(heater.ZONE)}, r"zone must be \(west, south, east, north\)"),
    ({"zone": heater.ZONE[:3]}, r"zone must be \(west, south, east, north\)"),
    ({"zone": (*heater.ZONE[:2], "25.645", heater.ZONE[3])}, "zone edges must be finite numbers"),
    ({"zone": (True, *heater.ZONE[1:])}, "zone edges must be finite numbers"),
    ({"zone": with_east(heater.ZONE[2] + 0.001)}, "off the 0.005 um manufacturing grid"),
    ({"zone": with_east(heater.ZONE[0])}, "is empty"),
    ({"zone": (*heater.ZONE[:3], heater.ZONE[1])}, "is empty"),
    ({"zone": with_east(ROW_EAST_LIMITS[0] - STEP)}, "silicon ff tref, outside 13.6 to 20.4"),
    ({"zone": with_east(ROW_EAST_LIMITS[1] + STEP)}, "extracted ss, outside 13.6 to 20.4"),
    ({"squares": rows_hold(heater.ZONE) + STEP / WIDTH}, "too small for the strip"),
    ({"squares": least_fifth_row(heater.ZONE) - STEP / WIDTH}, "silicon ff, outside"),
    ({"squares": ROW_HIGH_SQUARES + 1},
     "extracted ss, outside 13.6 to 20.4"),
    ({"squares": ROW_LOW_SQUARES - STEP / WIDTH}, "silicon ff tref, outside 13.6 to 20.4"),
    ({"squares": 0}, "squares must be a positive finite number"),
    ({"squares": -140.0}, "squares must be a positive finite number"),
    ({"squares": "140"}, "squares must be a positive finite number"),
    ({"squares": True}, "squares must be a positive finite number"),
    ({"width": WIDTH + 0.001}, "off the 0.005 um manufacturing grid"),
    ({"width": heater.least_width() - STEP}, "W/mm2"),
    ({"width": True}, "width must be a positive finite number"),
    ({"squares": math.inf}, "squares must be a positive finite number"),
    ({"width": math.inf}, "width must be a positive finite number"),
    ({"zone": with_east(math.inf)}, "zone edges must be finite numbers"),
    ({"zone": with_east(math.nan)}, "zone edges must be finite numbers"),
], ids=["zone_scalar", "zone_list", "zone_three_edges", "zone_text", "zone_bool",
        "zone_off_grid", "zone_no_width", "zone_no_height", "zone_east_below_the_row",
        "zone_east_above_the_row", "squares_one_step_past_the_rows",
        "squares_one_step_under_the_least_fifth_row_below_the_row", "squares_one_above_the_row",
        "squares_one_step_below_the_row", "squares_zero", "squares_negative", "squares_text",
        "squares_bool", "width_off_grid", "width_one_step_too_narrow", "width_bool",
        "squares_infinite", "width_infinite", "zone_east_infinite", "zone_east_nan"])
def test_a_bad_parameter_raises_and_writes_nothing(tmp_path, monkeypatch, parameters, words):
    monkeypatch.setitem(build.GENERATORS, "heater", functools.partial(heater.heater, **parameters))
    print(f"building heater with {parameters}")
    with pytest.raises(ValueError, match=words) as raised:
        build.build(["heater"], tmp_path)
    print(raised.value)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("zone, squares, words", [
    (heater.ZONE, rows_hold(heater.ZONE) + STEP / WIDTH, "too small for the strip"),
    (WIDE_ZONE, least_fifth_row(WIDE_ZONE) - STEP / WIDTH, "too large for the strip"),
], ids=["one_step_past_the_rows", "one_step_under_the_least_fifth_row_of_a_wide_zone"])
def test_squares_past_a_limit_build_at_the_suggested_east_edge(zone, squares, words):
    """The error names the nearest east edge that holds the squares, and the strip builds
    there with the squares asked for."""
    with pytest.raises(ValueError, match=words) as raised:
        heater.plan(zone=zone, squares=squares)
    east = suggested_east(raised.value)
    print(f"zone {zone}, {squares:.4f} squares: {raised.value}")

    # Step one grid step back towards the zone asked for, where the squares still do not fit
    back = east - STEP if words.startswith("too small") else east + STEP
    with pytest.raises(ValueError, match=words):
        heater.plan(zone=with_east(back, zone), squares=squares)

    plan = heater.plan(zone=with_east(east, zone), squares=squares)
    print(f"east edge {east} um: {plan.squares:.4f} squares")
    assert plan.squares == pytest.approx(squares, abs=STEP / 2 / WIDTH + 1e-9)


@pytest.mark.parametrize("squares", [ROW_LOW_SQUARES + STEP / WIDTH,
                                     ROW_HIGH_SQUARES - STEP / WIDTH],
                         ids=["row_low", "row_high"])
def test_squares_just_inside_the_row_build_at_the_suggested_zone(squares):
    """Squares a grid step inside either end of the row are accepted, at the default zone or
    at the east edge that the error suggests, and every reading lies in the row."""
    zone = zone_for(squares)
    plan = heater.plan(zone=zone, squares=squares)
    readings = plan.readings()
    low, high = heater.ROW_OHM
    print(f"{squares:.4f} squares: zone {zone}, drawn {plan.squares:.4f}, readings "
          f"{min(readings.values()):.4f} to {max(readings.values()):.4f} ohm")
    assert plan.squares == pytest.approx(squares, abs=STEP / 2 / WIDTH + 1e-9)
    assert all(low <= value <= high for value in readings.values()), readings


@pytest.mark.parametrize("east", ROW_EAST_LIMITS, ids=["least_east_edge", "most_east_edge"])
def test_zone_at_either_end_of_the_row_builds(east):
    """The default strip fills the rows of a zone whose east edge lies at either end of the
    range that keeps every reading in the row."""
    plan = heater.plan(zone=with_east(east))
    readings = plan.readings()
    low, high = heater.ROW_OHM
    print(f"east edge {east:.3f} um: {plan.squares:.4f} squares, readings "
          f"{min(readings.values()):.4f} to {max(readings.values()):.4f} ohm")
    assert plan.squares == pytest.approx(rows_hold(with_east(east)), abs=1e-9)
    assert all(low <= value <= high for value in readings.values()), readings


@pytest.mark.parametrize("squares", [rows_hold(heater.ZONE) + STEP / WIDTH,
                                     least_fifth_row(heater.ZONE) - STEP / WIDTH,
                                     ROW_LOW_SQUARES - STEP / WIDTH],
                         ids=["past_the_rows", "under_the_least_fifth_row", "below_the_row"])
def test_an_error_one_step_past_a_limit_shows_the_miss(squares):
    with pytest.raises(ValueError) as raised:
        heater.plan(squares=squares)
    message = str(raised.value)
    print(message)
    low, high = heater.ROW_OHM
    for figure in re.findall(r"(\S+) um more", message):
        assert float(figure) > 0, f"{figure} um more"
    for figure in re.findall(r"give (\S+) ohm", message):
        assert not low <= float(figure) <= high, f"{figure} ohm"
