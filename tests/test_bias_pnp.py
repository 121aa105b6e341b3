"""Bias PNP pair layout."""
from __future__ import annotations

import functools

import klayout.db as kdb
import pytest

from intratherm import build, tech
from intratherm.build import write_gds
from intratherm.checks.ring import check_ring
from intratherm.primitives import pnp
from tests.test_pnp import (DBU_PER_UM, assert_ports_on_metal, configured, emitters, nets_at,
                            schematic)

UNIT = pnp.unit_geometry(pnp.W0P68)
PITCH = UNIT.min_pitch
STRIP = PITCH - 2 * UNIT.collector_inner


@pytest.fixture(scope="module")
def bias_layout(tmp_path_factory):
    """bias_pnp at its default pitch, written to a scratch folder and read back."""
    path = write_gds(pnp.bias_pnp(), tmp_path_factory.mktemp("gds") / "bias_pnp.gds")
    layout = kdb.Layout()
    layout.read(str(path))
    return layout, layout.top_cell(), path


def test_emitters_are_exactly_0p68_square_on_the_least_pitch(bias_layout):
    layout, top, _ = bias_layout
    boxes = emitters(layout, top)
    sizes = {(emitter.width(), emitter.height()) for emitter in boxes}
    print(f"{len(boxes)} emitters, sizes {sizes} nm, pitch {PITCH} um")
    assert sizes == {(680, 680)}

    pitch = round(PITCH * DBU_PER_UM)
    centres = sorted((emitter.center().x, emitter.center().y) for emitter in boxes)
    assert centres == sorted((i * pitch, j * pitch) for i in (-1, 0, 1) for j in (-1, 0, 1))


def test_centre_unit_is_on_e1_and_the_eight_around_it_on_e8(bias_layout):
    layout, top, _ = bias_layout
    sites = [(i, j) for i in (-1, 0, 1) for j in (-1, 0, 1)]
    nets = nets_at(layout, top, [(tech.DIFF, i * PITCH, j * PITCH) for i, j in sites])
    on = dict(zip(sites, nets))
    print(f"emitter nets by site: {on}")
    assert on.pop((0, 0)) == "E1"
    assert list(on.values()) == ["E8"] * 8


def test_bases_and_collectors_are_on_vss(bias_layout):
    """Every base ring, collector crossing and the guard ring are one net, VSS."""
    layout, top, _ = bias_layout
    base = UNIT.base_inner + pnp.BASE_TAP_W / 2
    ring_centre = 1.5 * PITCH
    probes = [(tech.TAP, i * PITCH + base, j * PITCH) for i in (-1, 0, 1) for j in (-1, 0, 1)]
    probes += [(tech.TAP, x * PITCH / 2, y * PITCH / 2) for x in (-1, 1) for y in (-1, 1)]
    probes += [(tech.TAP, -ring_centre, 0), (tech.TAP, 0, ring_centre)]
    nets = nets_at(layout, top, probes)
    print(f"{len(probes)} base and collector probes on {set(nets)}")
    assert nets == ["VSS"] * len(probes)


def test_guard_ring_closes_around_every_unit(bias_layout):
    _, _, path = bias_layout
    result = check_ring(path, "bias_pnp")
    print(f"ring: {result.message}")
    assert (result.ok, result.enclosed, result.total) == (True, 9, 9)


def test_cell_is_as_small_as_the_least_pitch_allows(bias_layout):
    """Three pitches, one strip width for the guard ring and the implant around it."""
    layout, top, _ = bias_layout
    side = 3 * PITCH + STRIP + 2 * tech.SDM_ENC_DIFF
    outline = top.dbbox()
    print(f"outline {outline.width():.3f} x {outline.height():.3f} um, "
          f"{outline.width() * outline.height():.2f} um^2")
    assert (outline.width(), outline.height()) == (pytest.approx(side), pytest.approx(side))
    assert outline.center() == kdb.DPoint(0, 0)


def test_ports_are_labelled_on_their_metal_in_the_top_cell(bias_layout):
    layout, top, _ = bias_layout
    assert_ports_on_metal(layout, top, {"E1": tech.MET2, "E8": tech.MET1, "VSS": tech.MET1})


def test_schematic_ports_match_the_configuration():
    ports, devices = schematic("bias_pnp")
    entry = configured("bias_pnp")
    assert ports == ["E1", "E8", "VSS"]
    assert entry["ports"] == " ".join(ports)
    assert "layout" not in entry
    assert devices == [pnp.W0P68] * 9
    assert "bias_pnp" in build.GENERATORS


@pytest.mark.parametrize("parameters, words", [
    ({"device": "sky130_fd_pr__pnp_05v5_W0p50L0p50"}, "no model"),
    ({"pitch": PITCH - tech.GRID}, "nwell.2a"),
    ({"pitch": PITCH + tech.GRID / 5}, "grid"),
    ({"pitch": 0}, "positive"),
    ({"pitch": True}, "positive"),
], ids=["no_model", "below_nwell_space", "off_grid", "zero", "not_a_length"])
def test_a_bad_parameter_raises_and_writes_nothing(tmp_path, monkeypatch, parameters, words):
    monkeypatch.setitem(build.GENERATORS, "bias_pnp", functools.partial(pnp.bias_pnp, **parameters))
    with pytest.raises(ValueError, match=words):
        build.build(["bias_pnp"], tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_a_wider_pitch_keeps_the_ring_closed(tmp_path):
    path = write_gds(pnp.bias_pnp(pitch=PITCH + tech.GRID), tmp_path / "bias_pnp.gds")
    result = check_ring(path)
    print(f"pitch {PITCH + tech.GRID:.3f} um, ring: {result.message}")
    assert result.ok
