"""PNP array layout."""
from __future__ import annotations

import functools
import re

import klayout.db as kdb
import pytest

from intratherm import build, tech
from intratherm.primitives import pnp
from tests.conftest import ROOT, labels, region

DBU_PER_UM = round(1 / tech.DBU)


def emitters(layout, top):
    """p+ emitters: diffusion inside an n-well under the PNP marker."""
    well = region(layout, top, tech.NWELL) & region(layout, top, tech.PNPID)
    return [emitter.bbox() for emitter in (region(layout, top, tech.DIFF) & well).each()]


def test_emitters_are_exactly_3p40_square(array_layout):
    layout, top, _ = array_layout
    boxes = emitters(layout, top)
    assert len(boxes) == 9
    assert {(emitter.width(), emitter.height()) for emitter in boxes} == {(3400, 3400)}


def test_units_sit_on_one_pitch(array_layout):
    layout, top, _ = array_layout
    pitch = round(pnp.unit_geometry(pnp.W3P40).min_pitch * DBU_PER_UM)
    centres = sorted((box.center().x, box.center().y) for box in emitters(layout, top))
    expected = sorted((i * pitch, j * pitch) for i in (-1, 0, 1) for j in (-1, 0, 1))
    assert centres == expected


def test_minimum_pitch_is_set_by_nwell_spacing():
    unit = pnp.unit_geometry(pnp.W3P40)

    # Half emitter 1.70, difftap.3 0.27, base tap 0.41, difftap.10 0.18, then nwell.2a 1.27
    assert unit.nwell_half == pytest.approx(1.70 + 0.27 + 0.41 + 0.18)
    assert unit.min_pitch == pytest.approx(2 * 2.56 + 1.27)


def test_active_units_sit_west_east_north_south(array_layout):
    """Active units carry emitter metal, and dummies have none (their emitter is tied in li1)."""
    layout, top, _ = array_layout
    pitch = round(pnp.unit_geometry(pnp.W3P40).min_pitch * DBU_PER_UM)
    met1 = region(layout, top, tech.MET1)
    active = set()
    for emitter in emitters(layout, top):
        centre = emitter.center()
        probe = kdb.Region(kdb.Box(centre.x - 10, centre.y - 10, centre.x + 10, centre.y + 10))
        if not (probe & met1).is_empty():
            active.add((centre.x // pitch, centre.y // pitch))
    assert active == {(-1, 0), (1, 0), (0, 1), (0, -1)}


def test_q_a_and_q_b_share_the_centroid_at_equal_radius():
    sites = {role: [] for role in "AB"}
    for row, roles in enumerate(pnp.CROSS_ROLES):
        for column, role in enumerate(roles):
            if role in sites:
                sites[role].append((column - 1, 1 - row))
    for units in sites.values():
        assert [sum(axis) for axis in zip(*units)] == [0, 0]
        assert {x * x + y * y for x, y in units} == {1}


def test_ports_are_labelled_on_their_metal_in_the_top_cell(array_layout):
    layout, top, _ = array_layout
    where = {"EA": tech.MET2, "EB": tech.MET3, "B": tech.MET1, "VSS": tech.MET1}
    for port, metal in where.items():
        found = labels(layout, top, tech.LABEL_OF[metal])
        assert port in found, f"{port} not labelled on {metal.name}"
        point = found[port]
        x, y = round(point.x * DBU_PER_UM), round(point.y * DBU_PER_UM)
        spot = kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1))
        assert not (spot & region(layout, top, metal)).is_empty(), f"{port} label is off its metal"


def test_schematic_ports_match_the_configuration():
    text = (ROOT / "cells/pnp_array.spice").read_text()
    subckt = re.search(r"^\.subckt pnp_array (.+)$", text, re.M).group(1).split()
    config = (ROOT / "signoff/frontend.toml").read_text()
    assert subckt == ["EA", "EB", "B", "VSS"]
    assert 'ports = "EA EB B VSS"' in config
    devices = re.findall(r"^X\S+ .* (sky130_fd_pr__pnp_05v5_\S+)$", text, re.M)
    assert devices == [pnp.W3P40] * 9


@pytest.mark.parametrize("pitch, words", [
    (-6.39, "positive"),
    (0, "positive"),
    (6.391, "grid"),
    (6.385, "nwell.2a"),
    ("7", "positive"),
])
def test_a_bad_pitch_raises_and_writes_nothing(tmp_path, monkeypatch, pitch, words):
    monkeypatch.setitem(build.GENERATORS, "pnp_array", functools.partial(pnp.pnp_array, pitch=pitch))
    with pytest.raises(ValueError, match=words):
        build.build(["pnp_array"], tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_a_device_without_a_model_raises():
    with pytest.raises(ValueError, match="no model"):
        pnp.pnp_array(device="sky130_fd_pr__pnp_05v5_W3p30L3p30")


def test_a_pitch_past_the_minimum_builds(tmp_path, monkeypatch):
    wider = pnp.unit_geometry(pnp.W3P40).min_pitch + tech.GRID
    monkeypatch.setitem(build.GENERATORS, "pnp_array", functools.partial(pnp.pnp_array, pitch=wider))
    (path,) = build.build(["pnp_array"], tmp_path)
    assert path.stat().st_size > 0


def test_an_unknown_kit_fails_clearly():
    with pytest.raises(tech.KitError, match="nokit"):
        tech.kit_root("nokit")


def test_a_missing_kit_folder_fails_clearly(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(tech.KitError, match="not installed"):
        build.build(["pnp_array"], tmp_path / "out")
    assert not (tmp_path / "out").exists()
