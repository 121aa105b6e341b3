"""Rb segments layout and value."""
from __future__ import annotations

import functools
import os
import re
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from intratherm import build, magic, tech
from intratherm.build import write_gds
from intratherm.primitives import resistor
from intratherm.primitives.pnp import pnp_array
from tests.conftest import ROOT, labels, read_layout, region

DBU_PER_UM = round(1 / tech.DBU)
SEGMENT_LAYERS = (tech.POLY, tech.POLY_RES, tech.URPM)

# Read what `make signoff` left behind, so run the value test after it
RB_RUNS = ROOT / "build/signoff/frontend/spec/rb"
FIGURE = re.compile(r"^rb_kohm = (\S+)$", re.M)
RUN_CORNER = re.compile(r"^Circuit: \* run at (\w+),", re.M)

# Card files under $PDK_ROOT
CARD = "sky130A/libs.tech/combined/continuous/models_resistors.spice"
CORNER_FILES = {"tt": "parameters_res_nom.spice", "ss": "parameters_res_high.spice",
                "ff": "parameters_res_low.spice"}

# Card expressions, with the numbers to read in groups
NARROW = r"weff-([\d.]+)\*max\(([\d.]+)-w,0\)"
LEFF = r"leff = \{l-([\d.]+)\}"
WEFF = r"weff = \{w-([\d.]+)\+2\*sw_polycd\}"
RBODY = r"rbody0 = \{\S+\*leff/\(" + NARROW + r"\)\}"
RHEAD = r"rhead0 = \{([\d.]+)/\(weff-[\d.]+\*max\([\d.]+-w,0\)\+([\d.]+)\)\}"
SHEET = r"res_xhigh_po_rs = \{([\d.]+)\+corner_factor\*(-?[\d.]+)\}"
HEAD_FACTOR = r"sw_poly_head_res = \{([\d.]+)\+corner_factor\*(-?[\d.]+)\}"


@pytest.fixture(scope="module")
def rb_layout(tmp_path_factory):
    path = write_gds(resistor.rb_segments(), tmp_path_factory.mktemp("gds") / "rb_segments.gds")
    return read_layout(path)


def bodies(layout: kdb.Layout, top: kdb.Cell) -> list[kdb.Box]:
    return [body.bbox() for body in region(layout, top, tech.POLY_RES).each()]


def segment_shapes(layout: kdb.Layout, top: kdb.Cell) -> kdb.Region:
    shapes = kdb.Region()
    for layer in SEGMENT_LAYERS:
        shapes += region(layout, top, layer)
    return shapes.merged()


def mirror_defects(layout: kdb.Layout, top: kdb.Cell) -> list[str]:
    """Axes about which the segments, mirrored through the origin, do not fall on themselves."""
    shapes = segment_shapes(layout, top)
    defects = []
    for axis, mirror in (("y axis", kdb.Trans.M90), ("x axis", kdb.Trans.M0)):
        if not (shapes ^ shapes.transformed(kdb.Trans(mirror))).is_empty():
            defects.append(axis)
    return defects


# Segment size and count

def test_segment_width_is_one_that_extracts(rb_layout):
    widths = {min(body.width(), body.height()) for body in bodies(*rb_layout)}
    extractable = {round(width * DBU_PER_UM) for width in resistor.XHIGH_PO_WIDTHS}
    assert widths == {round(resistor.WIDTH * DBU_PER_UM)}
    assert widths <= extractable


def test_four_equal_segments_as_the_schematic(rb_layout):
    sizes = [tuple(sorted((body.width(), body.height()))) for body in bodies(*rb_layout)]
    assert len(sizes) == 4
    assert set(sizes) == {(round(resistor.WIDTH * DBU_PER_UM), round(resistor.LENGTH * DBU_PER_UM))}

    text = (ROOT / "cells/rb_segments.spice").read_text()
    devices = [line.split()[4:] for line in text.splitlines() if line.startswith("X")]
    assert devices == [[resistor.device_name(resistor.WIDTH), f"l={resistor.LENGTH:g}"]] * 4


def test_schematic_ports_match_the_configuration():
    text = (ROOT / "cells/rb_segments.spice").read_text()
    subckt = re.search(r"^\.subckt rb_segments (.+)$", text, re.M).group(1).split()
    config = tomllib.loads((ROOT / "signoff/frontend.toml").read_text())
    (cell,) = [cell for cell in config["cell"] if cell["name"] == "rb_segments"]
    assert subckt == ["RT", "RB", "VSS"]
    assert cell["ports"].split() == subckt
    assert "layout" not in cell


def test_ports_are_labelled_on_met1_in_the_top_cell(rb_layout):
    layout, top = rb_layout
    found = labels(layout, top, tech.MET1_LABEL)
    met1 = region(layout, top, tech.MET1)
    for port in ("RT", "RB", "VSS"):
        assert port in found, f"{port} not labelled on met1"
        point = found[port]
        x, y = round(point.x * DBU_PER_UM), round(point.y * DBU_PER_UM)
        assert not (kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1)) & met1).is_empty(), \
            f"{port} label is off its metal"


# Placement around the array

def test_segments_are_mirror_symmetric_about_the_array_centre(rb_layout):
    assert mirror_defects(*rb_layout) == []


def test_one_moved_segment_breaks_the_symmetry(tmp_path):
    cell = resistor.rb_segments()
    west = min(cell.references, key=lambda reference: reference.origin[0])
    west.origin = (west.origin[0], west.origin[1] + 0.05)
    layout, top = read_layout(write_gds(cell, tmp_path / "moved.gds"))
    assert mirror_defects(layout, top) == ["y axis", "x axis"]


def test_two_segments_lie_west_and_east_symmetric(tmp_path):
    layout, top = read_layout(write_gds(resistor.rb_segments(segments=2), tmp_path / "two.gds"))
    centres = sorted(body.center().x for body in bodies(layout, top))
    assert len(centres) == 2 and centres[0] == -centres[1]
    assert mirror_defects(layout, top) == []


def test_the_array_fits_the_opening_with_its_spacings(rb_layout, tmp_path):
    """The PNP array placed at the centre keeps psd.2 and poly.9 to the segments."""
    layout, top = rb_layout
    array_layout, array_top = read_layout(write_gds(pnp_array(), tmp_path / "pnp_array.gds"))
    array_psdm = region(array_layout, array_top, tech.PSDM)
    array_tap = region(array_layout, array_top, tech.TAP)
    half = round(array_psdm.bbox().width() / 2 + resistor.ARRAY_CLEARANCE * DBU_PER_UM)
    opening = kdb.Region(kdb.Box(-half, -half, half, half))

    assert (segment_shapes(layout, top) & opening).is_empty()
    assert array_psdm.separation_check(region(layout, top, tech.PSDM), 380).is_empty()
    assert array_tap.separation_check(region(layout, top, tech.POLY), 480).is_empty()
    assert (array_psdm & segment_shapes(layout, top)).is_empty()


# Parameters

@pytest.mark.parametrize("parameters, words", [
    ({"width": 0.70}, "does not extract"),
    ({"width": 1.0}, "does not extract"),
    ({"segments": 3}, "must be even"),
    ({"segments": 0}, "positive even"),
    ({"segments": 6}, "only 2"),
    ({"opening": 20.0}, "smaller than the PNP array"),
    ({"opening": 21.435}, "not a multiple"),
    ({"length": 10.505}, "not a multiple"),
    ({"length": 0.4}, "at least"),
    ({"length": 16.0}, "do not fit"),
], ids=["width_0p70", "width_1p00", "three_segments", "no_segments", "six_segments",
        "opening_inside_array", "opening_off_grid", "length_off_grid", "length_short",
        "length_too_long"])
def test_a_bad_parameter_raises_and_writes_nothing(tmp_path, monkeypatch, parameters, words):
    monkeypatch.setitem(build.GENERATORS, "rb_segments",
                        functools.partial(resistor.rb_segments, **parameters))
    with pytest.raises(ValueError, match=words):
        build.build(["rb_segments"], tmp_path)
    assert list(tmp_path.iterdir()) == []


# Magic runs that fail

@pytest.mark.parametrize("script, words", [
    ("exit 2\n", "exit 2"),
    ("quit -noprompt\n", "no GDS"),
    ("load planted -silent\nbox 0 0 10 10\npaint m1\ngds write $gds\n"
     "puts {Error: planted failure}\nquit -noprompt\n", "planted failure"),
], ids=["non_zero_exit", "no_gds", "error_line"])
def test_a_failed_magic_run_raises(tmp_path, script, words):
    path = tmp_path / "planted.tcl"
    path.write_text(script)
    with pytest.raises(magic.MagicError, match=words):
        magic.run(path, {})


def test_the_kit_generator_draws_the_segment_asked_for():
    library = magic.run("device", {"device": resistor.device_name(0.35),
                                   "parameters": "w 0.35 l 2.000 m 1 nx 1 guard 0"})
    markers = [polygon.bounding_box() for cell in library.cells
               for polygon in cell.get_polygons(layer=tech.POLY_RES.layer,
                                                datatype=tech.POLY_RES.datatype, depth=0)]
    sizes = [(round(x1 - x0, 3), round(y1 - y0, 3)) for (x0, y0), (x1, y1) in markers]
    assert sizes == [(0.35, 2.0)]


# Rb against the card

def card_text(name: str) -> str:
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the model card cannot be read")
    card = Path(root) / CARD
    path = card if name == "models" else card.parent / name
    if not path.is_file():
        pytest.fail(f"the kit's model file is missing: {path}")
    return path.read_text()


def card_number(pattern: str, text: str, what: str) -> tuple[float, ...]:
    found = re.search(pattern, text)
    if found is None:
        pytest.fail(f"the card gives no {what} in the form /{pattern}/")
    return tuple(float(group) for group in found.groups())


def hand_rb_kohm(corner: str, width: float = resistor.WIDTH, lengths: tuple[float, ...] = (
        resistor.LENGTH,) * 4) -> float:
    """Rb from the card: rsh leff / weff for each body, and a head at each end of a segment.

    The body's voltage and substrate terms are left out, because they move Rb by about 1e-4
    at 57 mV. So is sw_polycd, at most 5.5e-9 and added to a width in um.
    """
    models = card_text("models")
    start = models.find(f".subckt  {resistor.XHIGH_PO} ")
    if start < 0:
        pytest.fail(f"the card has no subcircuit {resistor.XHIGH_PO}")
    card = models[start:models.find(".ends", start)]
    (length_trim,) = card_number(LEFF, card, "effective length")
    (width_trim,) = card_number(WEFF, card, "effective width")
    crowding, crowding_width = card_number(RBODY, card, "body resistance")
    head_ohm_um, head_width = card_number(RHEAD, card, "head resistance")

    # Take each corner's value as nominal plus its offset
    parameters = card_text(CORNER_FILES[corner])
    rsh = sum(card_number(SHEET, parameters, "sheet resistance"))
    head_scale = sum(card_number(HEAD_FACTOR, parameters, "head factor"))

    weff = width - width_trim - crowding * max(crowding_width - width, 0)
    head = head_scale * head_ohm_um / (weff + head_width)
    return sum(rsh * (length - length_trim) / weff + 2 * head for length in lengths) / 1e3


def test_hand_rb_at_tt_matches_the_signed_off_bench():
    """The bench's rb_kohm at tt within 1 % of the card's value.

    The terms that the hand value leaves out are about 1e-4, so 1 % is ample, and it still
    catches a factor of 2, a lost segment (25 %) or the drawn width taken for the effective
    one (8 %).
    """
    logs = sorted(RB_RUNS.glob("*/run.log"))
    if not logs:
        pytest.fail(f"no rb runs under {RB_RUNS}: run `make signoff` first")
    figures = {}
    for log in logs:
        text = log.read_text()
        corner, value = RUN_CORNER.search(text), FIGURE.search(text)
        if corner is None or value is None:
            pytest.fail(f"{log}: no corner line or no rb_kohm")
        figures[corner.group(1)] = float(value.group(1))
    assert "tt" in figures, f"no tt run among {sorted(figures)}"
    print(f"rb_kohm at tt: bench {figures['tt']:.3f}, hand {hand_rb_kohm('tt'):.3f}")
    assert figures["tt"] == pytest.approx(hand_rb_kohm("tt"), rel=0.01)


def test_row_window_holds_rb_and_refuses_a_half_length_or_shorted_segment():
    config = tomllib.loads((ROOT / "signoff/frontend.toml").read_text())
    (row,) = [row for row in config["spec"] if row["name"] == "rb_value"]
    clean = hand_rb_kohm("tt")
    half = hand_rb_kohm("tt", lengths=(resistor.LENGTH / 2,) + (resistor.LENGTH,) * 3)
    shorted = hand_rb_kohm("tt", lengths=(resistor.LENGTH,) * 3)
    print(f"tt: clean {clean:.2f}, half length {half:.2f}, shorted {shorted:.2f} kohm; "
          f"window {row['min']} to {row['max']}")
    assert row["min"] < clean < row["max"]
    assert half < row["min"] and shorted < row["min"]

    # A fixed window over the corners cannot work, so the row holds tt alone
    spread = (hand_rb_kohm("ff"), hand_rb_kohm("ss"))
    half_at_ss = hand_rb_kohm("ss", lengths=(resistor.LENGTH / 2,) + (resistor.LENGTH,) * 3)
    assert spread[0] < half_at_ss < spread[1]
    assert row["corners"] == ["tt"] and row["reason"]
