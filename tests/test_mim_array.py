"""MIM compensation array layout and value."""
from __future__ import annotations

import functools
import re

import klayout.db as kdb
import pytest

from intratherm import build, magic, tech
from intratherm.build import write_gds
from intratherm.primitives import mim
from tests.conftest import ROOT, kit_file, labels, read_layout, region
from tests.test_pnp import DBU_PER_UM, assert_ports_on_metal

# Layers the array may hold; the kit's generator adds its own boundary (prBoundary)
BOUNDARY = (235, 4)
ALLOWED = {tech.MET3.pair, tech.MET3_LABEL.pair, tech.VIA3.pair, tech.MET4.pair,
           tech.MET4_LABEL.pair, tech.CAPM.pair, BOUNDARY}

# Typical MIM area and perimeter capacitance of the kit, in F/um^2 and F/um
MIM_CARD = "sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice"
AREA_CAP = r"camimc\s*=\s*([\d.eE+-]+)"
PERIMETER_CAP = r"cpmimc\s*=\s*([\d.eE+-]+)"


@pytest.fixture(scope="module")
def array_layout(tmp_path_factory):
    return read_layout(write_gds(mim.mim_array(), tmp_path_factory.mktemp("gds") / "mim_array.gds"))


@pytest.fixture(scope="module")
def row_layout(tmp_path_factory):
    path = write_gds(mim.mim_array(rows=1), tmp_path_factory.mktemp("gds") / "mim_array.gds")
    return read_layout(path)


def plates(layout, top):
    """capm plates, south to north and west to east."""
    found = [plate.bbox() for plate in region(layout, top, tech.CAPM).each()]
    return sorted(found, key=lambda b: (b.bottom, b.left))


class Nets:
    """Labelled nets on met3, via3, capm and met4.

    A via3 on capm lands on the top electrode, and one off capm on the met3 bottom plate.
    """

    def __init__(self, layout, top):
        self.extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
        make = self.extractor.make_layer
        self.layers = {layer.name: make(layout.layer(*layer.pair), layer.name)
                       for layer in (tech.MET3, tech.MET4, tech.CAPM)}
        cuts = make(layout.layer(*tech.VIA3.pair), tech.VIA3.name)
        on_plate, off_plate = cuts & self.layers["capm"], cuts - self.layers["capm"]
        self.extractor.register(on_plate, "via3.capm")
        self.extractor.register(off_plate, "via3.met3")
        for conductor in self.layers.values():
            self.extractor.connect(conductor)
        for cut, lower in ((on_plate, self.layers["capm"]), (off_plate, self.layers["met3"])):
            self.extractor.connect(cut)
            self.extractor.connect(cut, lower)
            self.extractor.connect(cut, self.layers["met4"])
        for metal in (tech.MET3, tech.MET4):
            texts = self.extractor.make_text_layer(layout.layer(*tech.LABEL_OF[metal].pair),
                                                   tech.LABEL_OF[metal].name)
            self.extractor.connect(self.layers[metal.name], texts)
        self.extractor.extract_netlist()

    def at(self, layer, point):
        net = self.extractor.probe_net(self.layers[layer], point)
        return None if net is None else net.expanded_name()


def plate_nets(layout, top):
    nets = Nets(layout, top)
    return [(plate, nets.at("capm", plate.center())) for plate in plates(layout, top)]


def centroid(boxes):
    return (sum(b.center().x for b in boxes) / len(boxes),
            sum(b.center().y for b in boxes) / len(boxes))


def grid_defects(layout, top, rows, columns):
    """Where the active plates depart from a centred block inside one ring of dummies."""
    found = plate_nets(layout, top)
    xs = sorted({plate.left for plate, _ in found})
    ys = sorted({plate.bottom for plate, _ in found})
    defects = []
    if (len(ys), len(xs)) != (rows + 2, columns + 2):
        defects.append(f"{len(ys)} x {len(xs)} plates, not {rows + 2} x {columns + 2}")
    for plate, net in found:
        inner = 0 < xs.index(plate.left) < len(xs) - 1 and 0 < ys.index(plate.bottom) < len(ys) - 1
        if net != ("TOP" if inner else "BOT"):
            defects.append(f"plate at {plate.center()} is on {net}")
    active = [plate for plate, net in found if net == "TOP"]
    if not active:
        return defects + ["no plate is on TOP alone"]
    everything = kdb.Box()
    for plate, _ in found:
        everything += plate
    x, y = centroid(active)
    if abs(x - everything.center().x) > 1 or abs(y - everything.center().y) > 1:
        defects.append(f"active centroid ({x}, {y}) nm, array centre {everything.center()}")
    return defects


def port_reach(layout, top, port, metal):
    """The merged metal under a port's label, and the cell's outline."""
    point = labels(layout, top, tech.LABEL_OF[metal])[port]
    spot = kdb.Point(round(point.x * DBU_PER_UM), round(point.y * DBU_PER_UM))
    pieces = [piece for piece in region(layout, top, metal).each() if piece.inside(spot)]
    assert len(pieces) == 1, f"{port} label lies on {len(pieces)} pieces of {metal.name}"
    return pieces[0].bbox(), top.bbox()


def card_value(pattern):
    text = kit_file(MIM_CARD).read_text()
    match = re.search(pattern, text)
    if match is None:
        pytest.fail(f"{MIM_CARD} gives no value in the form /{pattern}/")
    return float(match.group(1))


# Plates

def test_eight_active_plates_of_10_by_10_in_a_dummy_ring(array_layout):
    found = plate_nets(*array_layout)
    sizes = {(plate.width(), plate.height()) for plate, _ in found}
    active = [plate for plate, net in found if net == "TOP"]
    print(f"{len(found)} capm plates of {sizes} nm, {len(active)} on TOP")
    assert sizes == {(10 * DBU_PER_UM, 10 * DBU_PER_UM)}
    assert len(active) == 8 and len(found) == 24


def test_active_block_is_centred_inside_the_ring(array_layout):
    defects = grid_defects(*array_layout, rows=2, columns=4)
    print(f"grid defects: {defects}")
    assert defects == []


def test_a_dummy_joined_to_the_bus_is_found(array_layout):
    layout, top = array_layout
    changed = layout.dup()
    first = plates(changed, changed.top_cell())[0]
    bus = labels(changed, changed.top_cell(), tech.MET4_LABEL)["TOP"]
    tie = kdb.Box(first.left, first.bottom, first.left + 500, round(bus.y * DBU_PER_UM))
    changed.top_cell().shapes(changed.layer(*tech.MET4.pair)).insert(tie)
    defects = grid_defects(changed, changed.top_cell(), rows=2, columns=4)
    print(f"{len(defects)} defects after tying the south-west dummy to the bus, first {defects[:1]}")
    assert defects


def test_every_dummy_has_both_plates_on_bot(array_layout):
    nets = Nets(*array_layout)
    for plate in plates(*array_layout):
        if nets.at("capm", plate.center()) == "BOT":
            below = kdb.Point(plate.left - 100, plate.center().y)
            assert nets.at("met3", below) == "BOT"
    print("every dummy's top electrode and the met3 beside it are BOT")


# Metals and ports

def test_nothing_is_drawn_on_met2_or_below(array_layout):
    layout, top = array_layout
    drawn = {(info.layer, info.datatype) for index, info in zip(layout.layer_indexes(),
                                                                layout.layer_infos())
             if not top.bbox_per_layer(index).empty()}
    print(f"layers drawn: {sorted(drawn)}")
    assert drawn <= ALLOWED
    for layer in (tech.MET1, tech.VIA1, tech.MET2, tech.VIA2):
        assert region(layout, top, layer).is_empty(), f"{layer.name} drawn"


def test_ports_are_labelled_on_their_metals_at_a_short_edge(array_layout):
    layout, top = array_layout
    assert_ports_on_metal(layout, top, {"TOP": tech.MET4, "BOT": tech.MET3})
    assert sorted(labels(layout, top, tech.MET4_LABEL)) == ["TOP"]
    assert sorted(labels(layout, top, tech.MET3_LABEL)) == ["BOT"]
    for port, metal in (("TOP", tech.MET4), ("BOT", tech.MET3)):
        piece, outline = port_reach(layout, top, port, metal)
        print(f"{port} on {metal.name} spans {piece}, cell {outline}")
        assert piece.left == outline.left
    assert outline.height() < outline.width(), "the west edge is not a short edge"


def test_the_schematic_lists_top_before_bot():
    text = (ROOT / "cells/mim_array.spice").read_text()
    assert re.search(r"^\.subckt mim_array (.+)$", text, re.M).group(1).split() == ["TOP", "BOT"]


def test_the_array_fits_the_band(array_layout):
    outline = array_layout[1].dbbox()
    size = sorted((outline.width(), outline.height()))
    print(f"array {outline.width():.2f} x {outline.height():.2f} um, "
          f"{outline.width() * outline.height():.1f} um^2")
    assert size[0] <= mim.BAND[0] and size[1] <= mim.BAND[1]


def test_one_row_builds_centred_and_larger(row_layout, array_layout):
    defects = grid_defects(*row_layout, rows=1, columns=8)
    row, block = row_layout[1].dbbox(), array_layout[1].dbbox()
    print(f"1 x 8 row {row.width():.2f} x {row.height():.2f} um, defects {defects}")
    assert defects == []
    assert row.area() > block.area()


# Capacitance

def test_array_capacitance_against_the_card_by_hand(array_layout):
    area_cap = card_value(AREA_CAP) * 1e15
    perimeter_cap = card_value(PERIMETER_CAP) * 1e15
    hand = 8 * (area_cap * 100 + perimeter_cap * 40)

    # Sum the plates found on TOP, in fF
    um = 1 / DBU_PER_UM
    drawn = sum(area_cap * plate.area() * um * um + perimeter_cap * plate.perimeter() * um
                for plate, net in plate_nets(*array_layout) if net == "TOP")
    print(f"card {area_cap:.3f} fF/um^2 and {perimeter_cap:.3f} fF/um: "
          f"hand {hand:.1f} fF, drawn {drawn:.1f} fF")
    assert drawn == pytest.approx(hand, rel=1e-9)
    assert hand == pytest.approx(1650, rel=0.01)


# Bad parameters

@pytest.mark.parametrize("settings, words", [
    ({"units": 7}, "even"),
    ({"units": 8, "rows": 3}, "do not fill"),
    ({"units": 6, "rows": 4}, "do not fill"),
    ({"units": 8, "rows": 4}, "at most 2 rows"),
    ({"units": 0}, "positive"),
    ({"width": 1.5}, "generator draws"),
    ({"length": 31.0}, "generator draws"),
    ({"width": 10.005}, "multiple"),
    ({"units": 16, "rows": 1}, "band"),
])
def test_a_bad_parameter_raises_and_writes_nothing(tmp_path, monkeypatch, settings, words):
    monkeypatch.setitem(build.GENERATORS, "mim_array", functools.partial(mim.mim_array, **settings))
    with pytest.raises(ValueError, match=words):
        build.build(["mim_array"], tmp_path)
    print(f"{settings}: refused, nothing written")
    assert list(tmp_path.iterdir()) == []


def test_a_drawing_of_another_size_raises(monkeypatch):
    drawn = magic.run

    # Ask Magic for a 12 um plate behind the generator's back
    def larger(script, settings):
        settings = dict(settings, parameters=settings["parameters"].replace("w 10.00", "w 12.00"))
        return drawn(script, settings)

    monkeypatch.setattr(magic, "run", larger)
    with pytest.raises(magic.MagicError, match="capm plates"):
        mim.mim_array()
    print("a 12 x 10 um drawing is refused")
