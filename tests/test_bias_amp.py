"""Bias op-amp layout."""
from __future__ import annotations

import re

import klayout.db as kdb
import pytest

from intratherm import tech
from intratherm.build import write_gds
from intratherm.primitives import amplifier
from tests.conftest import ROOT, labels, region
from tests.test_pnp import configured

PORTS = {"VDD", "VSS", "PG", "INA", "INB", "CC", "BIAS", "SENSE"}
SIDES = {"INA": "XM1", "INB": "XM2"}
PAIR_GATE_LENGTH = round(amplifier.PAIR_LENGTH / tech.DBU)
TOLERANCE_UM = tech.GRID

CONDUCTORS = (tech.DIFF, tech.TAP, tech.LICON, tech.LI, tech.MCON, tech.MET1)
CONTACTS = ((tech.DIFF, tech.LICON), (tech.TAP, tech.LICON), (tech.LICON, tech.LI),
            (tech.LI, tech.MCON), (tech.MCON, tech.MET1))
UPPER_LAYERS = {(68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (71, 44), (72, 20)}


class Drawn:
    """A layout read back from its GDS, with its nets extracted from poly up to met1."""

    def __init__(self, path):
        self.layout = kdb.Layout()
        self.layout.read(str(path))
        self.top = self.layout.top_cell()
        self.extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(self.layout, self.top, []))
        self.layers = {}
        for conductor in CONDUCTORS:
            self.layers[conductor] = self.extractor.make_layer(
                self.layout.layer(*conductor.pair), conductor.name)

        # Cut diffusion at the gates, and poly at the resistor bodies
        poly = self.extractor.make_layer(self.layout.layer(*tech.POLY.pair), "poly_all")
        body = self.extractor.make_layer(self.layout.layer(*tech.POLY_RES.pair), "body")
        self.layers[tech.POLY] = poly - body
        self.layers[tech.DIFF] = self.layers[tech.DIFF] - poly
        self.extractor.register(self.layers[tech.POLY], "poly")
        self.extractor.register(self.layers[tech.DIFF], "source_drain")

        for layer in self.layers.values():
            self.extractor.connect(layer)
        for lower, upper in CONTACTS + ((tech.POLY, tech.LICON),):
            self.extractor.connect(self.layers[lower], self.layers[upper])
        texts = self.extractor.make_text_layer(self.layout.layer(*tech.MET1_LABEL.pair), "texts")
        self.extractor.connect(self.layers[tech.MET1], texts)
        self.extractor.extract_netlist()

    def net(self, layer, point):
        net = self.extractor.probe_net(self.layers[layer], point)
        return None if net is None else net.expanded_name()

    def pair_gates(self):
        """Gate boxes of the input pair's length, by the net their poly is on."""
        gates = (region(self.layout, self.top, tech.POLY) & region(self.layout, self.top, tech.DIFF))
        found = {}
        for gate in gates.each():
            box = gate.bbox()
            if box.width() != PAIR_GATE_LENGTH:
                continue
            name = self.net(tech.POLY, kdb.DPoint(box.center().x * tech.DBU,
                                                  box.center().y * tech.DBU))
            found.setdefault(name, []).append(box)
        return found


def centroids(drawn):
    """Area-weighted centre of each side's gates, and the quad's centre that both should share."""
    gates = drawn.pair_gates()
    centres = {}
    for net in SIDES:
        boxes = gates.get(net, [])
        area = sum(b.area() for b in boxes)
        centres[net] = (sum(b.center().x * b.area() for b in boxes) * tech.DBU / area,
                        sum(b.center().y * b.area() for b in boxes) * tech.DBU / area)
    quad = kdb.Box()
    for net in SIDES:
        for b in gates[net]:
            quad += b
    return centres, (quad.center().x * tech.DBU, quad.center().y * tech.DBU)


def common_centroid(centres, intended):
    return all(abs(c[0] - intended[0]) <= TOLERANCE_UM and abs(c[1] - intended[1]) <= TOLERANCE_UM
               for c in centres.values())


@pytest.fixture(scope="module")
def amp(tmp_path_factory):
    path = write_gds(amplifier.bias_amp(), tmp_path_factory.mktemp("gds") / "bias_amp.gds")
    return Drawn(path)


def test_each_side_has_four_fingers_of_the_schematic_width(amp):
    gates = amp.pair_gates()
    counts = {net: len(gates.get(net, [])) for net in SIDES}
    widths = {round(b.height() * tech.DBU, 3) for net in SIDES for b in gates[net]}
    dummies = {net: len(boxes) for net, boxes in gates.items() if net not in SIDES}
    print(f"pair fingers {counts}, widths {widths} um, dummies {dummies}")
    assert counts == {"INA": 4, "INB": 4}
    assert widths == {4.0}

    # Dummies sit on one unlabelled net, the tail
    assert list(dummies.values()) == [4]
    assert not set(dummies) & PORTS


def test_pair_sides_share_the_quad_centre(amp):
    centres, intended = centroids(amp)
    print(f"centroids {centres}, intended {intended}")
    assert common_centroid(centres, intended)


def test_pair_spans_both_axes(amp):
    """Each side has fingers in both rows and on both sides of the centre."""
    gates = amp.pair_gates()
    _, (cx, cy) = centroids(amp)
    for net in SIDES:
        quadrants = {(b.center().x * tech.DBU > cx, b.center().y * tech.DBU > cy)
                     for b in gates[net]}
        print(f"{net} quadrants {sorted(quadrants)}")
        assert len(quadrants) == 2
        assert {q[0] for q in quadrants} == {True, False}
        assert {q[1] for q in quadrants} == {True, False}


def test_swapped_fingers_fail_the_centroid_check(tmp_path):
    path = write_gds(amplifier.bias_amp(("BBAA", "BBAA")), tmp_path / "swapped.gds")
    centres, intended = centroids(Drawn(path))
    print(f"swapped centroids {centres}, intended {intended}")
    assert not common_centroid(centres, intended)


def test_ports_are_labelled_on_met1_at_the_edge(amp):
    found = labels(amp.layout, amp.top, tech.MET1_LABEL)
    print(f"labels {sorted(found)}")
    assert set(found) == PORTS
    metal = region(amp.layout, amp.top, tech.MET1)
    outline = amp.top.bbox()
    for port, point in found.items():
        x, y = round(point.x / tech.DBU), round(point.y / tech.DBU)
        spot = kdb.Box(x - 1, y - 1, x + 1, y + 1)
        shape = metal.interacting(kdb.Region(spot))
        assert not shape.is_empty(), f"{port} label is off met1"
        reach = shape.bbox()
        edges = (reach.left == outline.left, reach.right == outline.right,
                 reach.top == outline.top, reach.bottom == outline.bottom)
        assert any(edges), f"{port} metal does not reach the cell's edge"
        assert amp.net(tech.MET1, kdb.DPoint(point.x, point.y)) == port


def test_no_metal_two_or_above(amp):
    used = {(info.layer, info.datatype) for info in amp.layout.layer_infos()
            if not region(amp.layout, amp.top, tech.Layer("", info.layer, info.datatype)).is_empty()}
    print(f"layers drawn {sorted(used)}")
    assert not used & UPPER_LAYERS


def test_wells_and_substrate_are_tied(amp):
    nwells = region(amp.layout, amp.top, tech.NWELL)
    taps = region(amp.layout, amp.top, tech.TAP)
    n_taps = taps & region(amp.layout, amp.top, tech.NSDM)
    p_taps = taps & region(amp.layout, amp.top, tech.PSDM)
    print(f"{nwells.count()} n-well(s), {n_taps.count()} n+ taps, {p_taps.count()} p+ taps")
    for well in nwells.each():
        inside = n_taps & kdb.Region(well)
        assert not inside.is_empty(), f"n-well at {well.bbox()} has no n+ tap"
    for tie in n_taps.each():
        assert amp.net(tech.TAP, _inside(tie)) == "VDD"
    assert not p_taps.is_empty()
    for tie in p_taps.each():
        assert (kdb.Region(tie) & nwells).is_empty()
        assert amp.net(tech.TAP, _inside(tie)) == "VSS"


def test_lead_zero_bodies_add_up_to_72_um(amp):
    bodies = [b.bbox() for b in region(amp.layout, amp.top, tech.POLY_RES).each()]
    widths = {round(min(b.width(), b.height()) * tech.DBU, 3) for b in bodies}
    total = sum(max(b.width(), b.height()) for b in bodies) * tech.DBU
    print(f"{len(bodies)} bodies, widths {widths} um, total {total:.3f} um")
    assert widths == {amplifier.RZ_WIDTH}
    assert total == pytest.approx(amplifier.RZ_LENGTH, rel=0.01)


@pytest.mark.parametrize("pair, words", [
    (("ABBA", "BAAB"), "in twos"),
    (("AAB", "BBA"), "in twos"),
    (("A" * 40 + "B" * 40,) * 2, "at least 0.42"),
    (("AAAABBBB", "BBBBAAAA"), "at most"),
    (("AABB", "AAAA"), "unequal"),
])
def test_a_bad_pair_raises_and_writes_nothing(tmp_path, pair, words):
    path = tmp_path / "bias_amp.gds"
    with pytest.raises(ValueError, match=words) as error:
        write_gds(amplifier.bias_amp(pair), path)
    print(f"{pair}: {error.value}")
    assert not path.exists()


def _inside(polygon):
    centre = polygon.bbox().center()
    return kdb.DPoint(centre.x * tech.DBU, centre.y * tech.DBU)


def test_the_configuration_lists_the_schematic_ports():
    ports = re.search(r"^\.subckt bias_amp (.+)$", (ROOT / "cells/bias_amp.spice").read_text(),
                      re.M).group(1)
    assert configured("bias_amp")["ports"] == ports
