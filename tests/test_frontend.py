"""Front-end top cell layout."""
from __future__ import annotations

import klayout.db as kdb
import pytest

from intratherm import frontend, tech
from intratherm.build import write_gds
from intratherm.primitives.heater import ZONE
from tests.conftest import labels, region
from tests.test_pnp import DBU_PER_UM, assert_ports_on_metal, configured

PORT_METAL = {"VDD": tech.MET1, "VSS": tech.MET1, "EA": tech.MET2, "EB": tech.MET3,
              "H1": tech.MET2, "H2": tech.MET2, **{f"D{k}": tech.MET1 for k in range(6)}}
ZONE_BOX = kdb.Box(*(round(value * DBU_PER_UM) for value in ZONE))


@pytest.fixture(scope="module")
def top_layout(tmp_path_factory):
    path = write_gds(frontend.frontend(), tmp_path_factory.mktemp("gds") / "frontend.gds")
    layout = kdb.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def heater_metal(layout, top):
    """The heater's own metal 2, read from its instance alone."""
    heater = layout.cell("heater")
    found = kdb.Region()
    for instance in top.each_inst():
        if instance.cell_index == heater.cell_index():
            shapes = kdb.Region(heater.begin_shapes_rec(layout.layer(*tech.MET2.pair)))
            found += shapes.transformed(instance.cplx_trans)
    return found.merged()


def test_ports_are_labelled_on_their_metal_in_the_top_cell(top_layout):
    layout, top = top_layout
    assert_ports_on_metal(layout, top, PORT_METAL)
    found = set()
    for metal in (tech.MET1, tech.MET2, tech.MET3):
        found |= set(labels(layout, top, tech.LABEL_OF[metal]))
    print(f"ports in the top cell: {sorted(found)}")
    assert found == set(PORT_METAL)
    assert configured("frontend")["ports"] == "VDD VSS EA EB D0 D1 D2 D3 D4 D5 H1 H2"


def test_everything_lies_inside_the_heater(top_layout):
    layout, top = top_layout
    heater = layout.cell("heater").bbox()
    print(f"top {top.dbbox()}, heater {heater.to_dtype(layout.dbu)}")
    assert top.bbox() == heater


def test_controls_and_supplies_reach_the_lower_edge(top_layout):
    layout, top = top_layout
    bottom = top.bbox().bottom
    metal = region(layout, top, tech.MET1)
    for port in ("VDD", "VSS", *(f"D{k}" for k in range(6))):
        point = labels(layout, top, tech.MET1_LABEL)[port]
        x = round(point.x * DBU_PER_UM)
        edge = kdb.Region(kdb.Box(x - 1, bottom, x + 1, bottom + 1))
        assert not (edge & metal).is_empty(), f"{port} does not reach the lower edge"


def test_only_the_heater_has_metal_2_outside_the_zone(top_layout):
    """Under the band the heater owns metal 2, so the circuits' met2 stays in the zone."""
    layout, top = top_layout
    spacing = round(tech.MET2_WIDE_SPACE * DBU_PER_UM)
    others = region(layout, top, tech.MET2) - heater_metal(layout, top)
    outside = others - kdb.Region(ZONE_BOX.enlarged(-spacing, -spacing))
    print(f"met2 outside the zone, heater aside: {outside.area() / DBU_PER_UM ** 2:.3f} um2")
    assert outside.is_empty()


def test_no_via_reaches_metal_2_under_the_band(top_layout):
    layout, top = top_layout
    band = kdb.Region(top.bbox()) - kdb.Region(ZONE_BOX)
    for cut in (tech.VIA1, tech.VIA2):
        stray = region(layout, top, cut) & band
        print(f"{cut.name} under the band: {stray.count()}")
        assert stray.is_empty()


def test_circuits_under_the_band_do_not_overlap(top_layout):
    layout, top = top_layout
    boxes = {}
    for instance in top.each_inst():
        name = layout.cell(instance.cell_index).name
        if name not in ("heater", "mim_array", "rb_segments", "pnp_array"):
            boxes.setdefault(name, []).append(instance.bbox())
    flat = [(name, bbox) for name, found in boxes.items() for bbox in found]
    for i, (a, box_a) in enumerate(flat):
        for b, box_b in flat[i + 1:]:
            assert not box_a.overlaps(box_b), f"{a} at {box_a} overlaps {b} at {box_b}"


def test_switch_tiles_follow_the_mirror_units():
    assert sorted(frontend.ROW_UNITS) == list(range(6))
