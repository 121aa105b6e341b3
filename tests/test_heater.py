"""Metal-2 heater layout and resistance."""
from __future__ import annotations

import functools
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from intratherm import build, tech
from intratherm.build import write_gds
from intratherm.primitives import heater
from tests.conftest import ROOT, kit_file, labels, region

DBU_PER_UM = round(1 / tech.DBU)
BUILT = ROOT / "build/gds/heater.gds"
CONFIG = "signoff/frontend.toml"
SIM_TIMEOUT_S = 300          # a run of all corners takes a few seconds
BENCH_TOLERANCE = 0.02       # DR-1: hand value against the bench

# Kit files of the res_generic_m2 card, under $PDK_ROOT
PARAMETERS = "sky130A/libs.tech/combined/continuous/parameters_res_{skew}.spice"
MODELS = "sky130A/libs.tech/combined/continuous/models_resistors.spice"
SKEW_OF_CARD = {"tt": "nom", "ss": "high", "ff": "low"}
ROW_CORNERS = ("tt", "ss", "ff")

# tt window at the drawn width
LOW, HIGH = heater.tt_window(heater.WIDTH)


def squares_for(resistance: float) -> float:
    return resistance / heater.CARD["tt"].resistance(1, heater.WIDTH)


def zone_for(resistance: float) -> float:
    """The default zone, or the one that the generator's error suggests for this resistance."""
    try:
        heater.plan(squares=squares_for(resistance))
    except ValueError as error:
        found = re.search(r"make the zone at (?:least|most) (\S+) um", str(error))
        assert found, f"no zone suggested in: {error}"
        return float(found.group(1))
    return heater.ZONE


def um(value: float) -> int:
    return round(value * DBU_PER_UM)


def read_gds(path: Path):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def marker(layout, top) -> kdb.Region:
    return region(layout, top, tech.MET2_RESISTOR)


def spice_number(text: str) -> float:
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+\d.eE]+)(meg|[fpnumk])?", text.lower())
    assert match, f"not a SPICE number: {text!r}"
    return float(match.group(1)) * scale.get(match.group(2), 1)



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


@pytest.fixture(scope="session")
def heater_layout(tmp_path_factory):
    """The heater written to a scratch folder and read back with klayout.db."""
    path = write_gds(heater.heater(), tmp_path_factory.mktemp("gds") / "heater.gds")
    return (*read_gds(path), path)


@pytest.fixture(scope="module")
def bench_runs(tmp_path_factory):
    """The heater bench on the extracted build/gds/heater.gds, run by signoff into a scratch
    folder. Returns each corner's run folder and printed r_ohm."""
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
        corner = re.fullmatch(r"(.+)_temp_-?\d+", log.parent.name).group(1)
        printed = re.findall(r"^r_ohm = (\S+)$", log.read_text(), re.M)
        assert len(printed) == 1, f"{log}: r_ohm printed {len(printed)} times"
        runs[corner] = (log.parent, float(printed[0]))
    missing = [corner for corner in ROW_CORNERS if corner not in runs]
    assert not missing, (f"no heater run at {', '.join(missing)} under {out} (signoff exit "
                         f"{result.returncode}):\n{result.stdout}\n{result.stderr}")
    return runs


# Resistance: DR-1

def test_card_values_are_the_kits():
    for corner, skew in SKEW_OF_CARD.items():
        card = kit_card(skew)
        print(f"{corner}: rsh {card.sheet:.4f} ohm/sq, dw {card.dw:.4f} um per edge")
        assert card.sheet == pytest.approx(heater.CARD[corner].sheet, abs=1e-9)
        assert card.dw == pytest.approx(heater.CARD[corner].dw, abs=1e-9)


def test_magic_extracts_one_device_with_the_drawn_length(bench_runs):
    """Magic's l is the centre line, each corner counted as one square."""
    folder, _ = bench_runs["tt"]
    netlist = (folder / "cells.spice").read_text()
    devices = re.findall(r"^R\S+ H1 H2 (\S+) w=(\S+) l=(\S+)", netlist, re.M)
    assert len(devices) == 1, f"expected one resistor from H1 to H2, found {devices}"
    device, width, length = devices[0]
    plan = heater.plan()
    print(f"extracted {device} w={width} l={length}; drawn {plan.squares:.3f} squares")
    assert device == heater.DEVICE
    assert spice_number(width) == pytest.approx(heater.WIDTH, abs=tech.GRID)
    assert spice_number(length) == pytest.approx(plan.length, abs=0.01)


def test_bench_agrees_with_the_hand_value_at_each_corner(bench_runs):
    """rsh x squares / (w - 2 dw) from the kit's card and the squares read off the built
    GDS, against the r_ohm that the bench printed."""
    layout, top = read_gds(BUILT)
    width = heater.WIDTH
    squares = marker(layout, top).area() / um(width) ** 2
    print(f"built heater: {squares:.3f} squares of {width} um")
    for corner, (folder, printed) in sorted(bench_runs.items()):
        deck = (folder / "run.sp").read_text()
        skew = re.search(r"parameters_res_(nom|high|low)\.spice", deck).group(1)
        corner_factor = float(re.search(r"^\.param corner_factor=(\S+)", deck, re.M).group(1))
        hand = kit_card(skew, corner_factor).resistance(squares, width)
        print(f"{corner}: res {skew}, bench {printed:.4f} ohm, hand {hand:.4f} ohm")
        assert printed == pytest.approx(hand, rel=BENCH_TOLERANCE), corner


def test_bench_meets_the_row_at_each_corner(bench_runs):
    low, high = heater.ROW_OHM
    for corner, (_, printed) in sorted(bench_runs.items()):
        assert low <= printed <= high, f"{corner}: {printed} ohm"


def test_tt_window_by_hand():
    """A wide wire keeps ss and ff inside 13.6 to 20.4 ohm for 16.06 to 17.69 ohm at tt
    (13.6 x 0.124 / 0.105 and 20.4 x 0.124 / 0.143); the edge loss narrows it a little."""
    wide_low, wide_high = heater.tt_window(1e6)
    assert wide_low == pytest.approx(16.06, abs=0.005)
    assert wide_high == pytest.approx(17.69, abs=0.005)
    low, high = heater.tt_window(heater.WIDTH)
    assert wide_low < low < heater.TARGET_OHM < high < wide_high


# Pulse rating: DR-2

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
    assert area == pytest.approx((plan.length + 2 * heater.PAD) * plan.width, rel=1e-6)


def test_strip_is_nowhere_narrower_than_the_rule(heater_layout):
    layout, top, _ = heater_layout
    strip = region(layout, top, tech.MET2)
    least = heater.least_width()
    assert strip.width_check(um(least)).is_empty(), f"metal 2 narrower than {least} um"

    # Measure the drawn width: nothing under it, something under it plus one grid step
    body = marker(layout, top)
    assert body.width_check(um(heater.WIDTH)).is_empty()
    assert not body.width_check(um(heater.WIDTH + tech.GRID)).is_empty()
    print(f"drawn width {heater.WIDTH} um, {heater.heat_flux(heater.WIDTH) * 1e6:.2f} W/mm2; "
          f"the rule asks for at least {least} um")
    assert heater.heat_flux(heater.WIDTH) <= heater.MAX_POWER_DENSITY


def test_least_width_by_hand():
    # w (w - 0.039) = 0.2^2 x 0.124 / 41e-6 = 120.98 um2, so w = 11.019 um, 11.02 on the grid
    assert heater.least_width() == pytest.approx(11.02, abs=1e-9)
    assert heater.heat_flux(11.02) <= heater.MAX_POWER_DENSITY < heater.heat_flux(11.015)


def test_outer_area_by_hand(heater_layout):
    """Four rows on three sides and five on the south: (Z + 8w + 6g) x (Z + 9w + 7g)."""
    layout, top, _ = heater_layout
    outline = top.dbbox()
    zone, width, space = heater.ZONE, heater.WIDTH, tech.MET2_WIDE_SPACE
    assert outline.width() == pytest.approx(zone + 8 * width + 6 * space, abs=1e-6)
    assert outline.height() == pytest.approx(zone + 9 * width + 7 * space, abs=1e-6)
    area = outline.width() * outline.height()
    print(f"outer {outline.width():.2f} x {outline.height():.2f} um = {area:.0f} um2")
    assert area == pytest.approx(heater.plan().outer_area, rel=1e-9)


# Layout

def test_zone_is_clear_and_lined_by_the_strip(heater_layout):
    """The strip lines all four sides of the zone, but for the one gap beside the lead."""
    layout, top, _ = heater_layout
    half = um(heater.ZONE / 2)
    zone = kdb.Region(kdb.Box(-half, -half, half, half))
    strip = region(layout, top, tech.MET2)
    assert (zone & strip).is_empty()

    # Look along a line just outside each side
    sides = {"north": kdb.Box(-half, half, half, half + 1),
             "south": kdb.Box(-half, -half - 1, half, -half),
             "east": kdb.Box(half, -half, half + 1, half),
             "west": kdb.Box(-half - 1, -half, -half, half)}
    for side, line in sides.items():
        bare = kdb.Region(line) - strip
        gaps = [gap.bbox().width() for gap in bare.each()]
        print(f"{side}: gaps {gaps} nm")
        assert gaps == ([um(tech.MET2_WIDE_SPACE)] if side == "south" else []), side


def test_strip_encircles_the_zone(heater_layout):
    """Every way out of the zone, north, east, south or west, crosses at least four runs."""
    layout, top, _ = heater_layout
    strip = region(layout, top, tech.MET2)
    outline = top.bbox()
    half = um(heater.ZONE / 2)

    # Pass beside the zone's corners, clear of the jogs in the middle of the south side
    near = half - um(1)
    paths = {
        "north": kdb.Box(near, half, near + 1, outline.top),
        "south": kdb.Box(-near, outline.bottom, -near + 1, -half),
        "east": kdb.Box(half, near, outline.right, near + 1),
        "west": kdb.Box(outline.left, -near, -half, -near + 1),
    }
    for side, path in paths.items():
        crossings = (kdb.Region(path) & strip).count()
        print(f"{side}: {crossings} runs")
        assert crossings >= heater.LOOPS, side


@pytest.mark.parametrize("resistance", [heater.TARGET_OHM, LOW + 0.01, HIGH - 0.01],
                         ids=["target", "window_low", "window_high"])
def test_bends_lie_at_least_one_width_apart(resistance):
    """Magic counts squares short where two corner squares overlap, so no run between two
    bends may be shorter than the width."""
    plan = heater.plan(zone=zone_for(resistance), squares=squares_for(resistance))
    inner = list(zip(plan.points[1:-1], plan.points[2:-1]))
    shortest = min(abs(a[0] - b[0]) + abs(a[1] - b[1]) for a, b in inner)
    print(f"{resistance:.3f} ohm: shortest run between bends {shortest:.2f} um")
    assert shortest >= plan.width


def test_marker_covers_all_but_the_two_pads(heater_layout):
    layout, top, _ = heater_layout
    strip = region(layout, top, tech.MET2)
    body = marker(layout, top)
    assert (body - strip).is_empty()
    pads = list((strip - body).each())
    assert len(pads) == 2
    for pad in pads:
        assert pad.area() == um(heater.PAD) * um(heater.WIDTH)


def test_ports_are_labelled_on_the_pads_in_the_top_cell(heater_layout):
    layout, top, _ = heater_layout
    found = labels(layout, top, tech.MET2_LABEL)
    pads = region(layout, top, tech.MET2) - marker(layout, top)
    for port in ("H1", "H2"):
        assert port in found, f"{port} not labelled on met2"
        point = found[port]
        x, y = um(point.x), um(point.y)
        spot = kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1))
        assert (spot - pads).is_empty(), f"{port} label is off its pad"


def test_schematic_is_the_drawn_device():
    text = (ROOT / "cells/heater.spice").read_text()
    ports = re.search(r"^\.subckt heater (.+)$", text, re.M).group(1).split()
    devices = re.findall(r"^R\S+ H1 H2 (\S+) w=(\S+) l=(\S+)$", text, re.M)
    config = (ROOT / "signoff/frontend.toml").read_text()
    assert ports == ["H1", "H2"]
    assert re.search(r'name = "heater"\nports = "H1 H2"', config)
    assert len(devices) == 1
    device, width, length = devices[0]
    assert device == heater.DEVICE
    assert float(width) == pytest.approx(heater.WIDTH, abs=1e-9)
    assert float(length) == pytest.approx(heater.plan().length, abs=0.005)


def test_built_heater_is_the_generators(heater_layout):
    """The GDS that signoff extracts is the generator's present output."""
    if not BUILT.is_file():
        pytest.fail(f"{BUILT.relative_to(ROOT)} is missing: run `make gds` first")
    fresh, fresh_top, _ = heater_layout
    built, built_top = read_gds(BUILT)
    for layer in (tech.MET2, tech.MET2_RESISTOR):
        difference = region(fresh, fresh_top, layer) ^ region(built, built_top, layer)
        assert difference.is_empty(), f"{BUILT} differs on {layer.name}: run `make gds`"


# Parameter errors

@pytest.mark.parametrize("parameters, words", [
    ({"squares": squares_for(HIGH) + 1}, "outside"),
    ({"squares": squares_for(LOW) - 1}, "outside"),
    ({"zone": heater.ZONE - 2 * tech.GRID}, "too small for the strip"),
    ({"zone": 50.0}, "too large for the strip"),
    ({"width": heater.WIDTH + 0.003}, "grid"),
    ({"width": 11.0}, "W/mm2"),
    ({"zone": heater.ZONE + tech.GRID}, "multiple"),
    ({"zone": "40.64"}, "positive number"),
    ({"zone": -heater.ZONE}, "positive number"),
    ({"width": True}, "positive number"),
    ({"squares": 0}, "positive number"),
], ids=["one_square_above", "one_square_below", "zone_too_small", "zone_too_large",
        "width_off_grid", "width_too_narrow", "zone_off_grid", "zone_text", "zone_negative",
        "width_bool", "squares_zero"])
def test_a_bad_parameter_raises_and_writes_nothing(tmp_path, monkeypatch, parameters, words):
    monkeypatch.setitem(build.GENERATORS, "heater", functools.partial(heater.heater, **parameters))
    with pytest.raises(ValueError, match=words) as raised:
        build.build(["heater"], tmp_path)
    print(raised.value)
    assert list(tmp_path.iterdir()) == []


def test_squares_just_inside_the_window_build_around_the_zone_suggested():
    """Squares a little inside either edge are accepted, once the zone that the error
    suggests holds them."""
    for resistance in (LOW + 0.01, HIGH - 0.01):
        zone = zone_for(resistance)
        plan = heater.plan(zone=zone, squares=squares_for(resistance))
        drawn = heater.CARD["tt"].resistance(plan.squares, plan.width)
        print(f"{resistance:.3f} ohm: zone {zone} um, drawn {drawn:.3f} ohm")
        assert zone != heater.ZONE
        assert LOW <= drawn <= HIGH
        assert drawn == pytest.approx(resistance, abs=0.001)


def test_default_strip_lands_on_the_target():
    plan = heater.plan()
    assert heater.CARD["tt"].resistance(plan.squares, plan.width) == pytest.approx(
        heater.TARGET_OHM, abs=0.001)
