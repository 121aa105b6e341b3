"""PFET mirror row layout."""
from __future__ import annotations

import functools

import klayout.db as kdb
import pytest

from intratherm import build, tech
from intratherm.build import write_gds
from intratherm.primitives import mirror
from tests.conftest import labels, read_layout, region
from tests.test_pnp import DBU_PER_UM, assert_ports_on_metal, configured

PORTS = ["VDD", "PG", "LA", "LB", "U0", "U1", "U2", "U3", "U4", "U5", "BIAS", "SENSE"]
CONDUCTORS = ("sd", tech.POLY, tech.TAP, tech.LICON, tech.LI, tech.MCON, tech.MET1)
CONTACTS = (("sd", tech.LICON), (tech.POLY, tech.LICON), (tech.TAP, tech.LICON),
            (tech.LICON, tech.LI), (tech.LI, tech.MCON), (tech.MCON, tech.MET1))


@pytest.fixture(scope="module")
def mirror_layout(tmp_path_factory):
    return read_layout(write_gds(mirror.pfet_mirror(), tmp_path_factory.mktemp("gds") / "pfet_mirror.gds"))


def gates(layout, top):
    """Channels, poly over diffusion, west to east."""
    channels = region(layout, top, tech.POLY) & region(layout, top, tech.DIFF)
    return sorted((channel.bbox() for channel in channels.each()), key=lambda b: b.left)


class Nets:
    """Labelled nets of a MOS layout: source and drain are diffusion outside the poly."""

    def __init__(self, layout, top):
        self.extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
        self.layers = {}
        for conductor in CONDUCTORS[1:]:
            self.layers[conductor] = self.extractor.make_layer(
                layout.layer(*conductor.pair), conductor.name)
        diffusion = self.extractor.make_layer(layout.layer(*tech.DIFF.pair), "diff")
        self.layers["sd"] = diffusion - self.layers[tech.POLY]
        self.extractor.register(self.layers["sd"], "sd")
        for conductor in CONDUCTORS:
            self.extractor.connect(self.layers[conductor])
        for lower, upper in CONTACTS:
            self.extractor.connect(self.layers[lower], self.layers[upper])
        texts = self.extractor.make_text_layer(layout.layer(*tech.MET1_LABEL.pair), "met1.label")
        self.extractor.connect(self.layers[tech.MET1], texts)
        self.extractor.extract_netlist()

    def at(self, layer, x_nm, y_nm):
        net = self.extractor.probe_net(self.layers[layer], kdb.Point(x_nm, y_nm))
        return None if net is None else net.expanded_name()


def terminal_nets(layout, top):
    """(drain, gate, source) of each channel west to east; drains are north."""
    nets = Nets(layout, top)
    found = []
    for channel in gates(layout, top):
        x = channel.center().x
        found.append((nets.at("sd", x, channel.top + 100), nets.at(tech.POLY, x, channel.center().y),
                      nets.at("sd", x, channel.bottom - 100)))
    return found


def drawn_order(layout, top):
    """Ports of the non-dummy drains west to east; the reference pair reads as R1 then R2."""
    order = []
    for drain, _, _ in terminal_nets(layout, top)[1:-1]:
        order.append(drain)
    references = iter(mirror.REFERENCE)
    return tuple(next(references) if name == "PG" else name for name in order)


def centroid_defects(layout, top, intended):
    """Where the drawn row departs from the intended order, or a pair from the row's centre."""
    defects = []
    order = drawn_order(layout, top)
    if order != tuple(intended):
        defects.append(f"drawn order {order} is not {tuple(intended)}")
    centres = {}
    for name, channel in zip(order, gates(layout, top)[1:-1]):
        centres[name] = channel.center().x
    paired = [name for pair in mirror.PAIRS for name in pair if name in centres]
    middle = sum(centres[name] for name in paired) / len(paired)
    for a, b in mirror.PAIRS:
        if a in centres and b in centres and abs((centres[a] + centres[b]) / 2 - middle) > 1:
            defects.append(f"{a} and {b} centre at {(centres[a] + centres[b]) / 2} nm, row at {middle}")
    return defects


# Devices

def test_fourteen_channels_of_the_schematic_size(mirror_layout):
    channels = gates(*mirror_layout)
    sizes = {(channel.width(), channel.height()) for channel in channels}
    print(f"{len(channels)} channels, W x L {sizes} nm")
    assert len(channels) == 14
    assert sizes == {(round(mirror.WIDTH * DBU_PER_UM), round(mirror.LENGTH * DBU_PER_UM))}


def test_the_units_share_one_pitch_and_the_dummies_end_the_row(mirror_layout):
    lefts = [channel.left for channel in gates(*mirror_layout)]
    steps = [b - a for a, b in zip(lefts, lefts[1:])]
    print(f"channel steps {steps} nm")
    assert len(set(steps[1:-1])) == 1
    assert steps[0] == steps[-1] >= steps[1]


def test_each_drain_gate_and_source_is_on_its_net(mirror_layout):
    found = terminal_nets(*mirror_layout)
    for drain, gate, source in found:
        print(f"drain {drain}, gate {gate}, source {source}")
    assert found[0] == found[-1] == ("VDD", "VDD", "VDD")
    expected = ["PG" if name in mirror.REFERENCE else name for name in mirror.ORDER]
    assert [drain for drain, _, _ in found[1:-1]] == expected
    assert {gate for _, gate, _ in found[1:-1]} == {"PG"}
    assert {source for _, _, source in found} == {"VDD"}


def test_the_well_is_tapped_to_vdd(mirror_layout):
    layout, top = mirror_layout
    taps = region(layout, top, tech.TAP)
    wells = region(layout, top, tech.NWELL)
    print(f"{taps.count()} tap strips, {wells.count()} n-well")
    assert taps.count() == 1 and wells.count() == 1
    assert (taps - wells).is_empty()
    strip = next(taps.each()).bbox()
    assert Nets(*mirror_layout).at(tech.TAP, strip.center().x, strip.center().y) == "VDD"


def test_ports_are_labelled_on_met1_and_nothing_is_above_it(mirror_layout):
    layout, top = mirror_layout
    assert_ports_on_metal(layout, top, {port: tech.MET1 for port in PORTS})
    assert sorted(labels(layout, top, tech.MET1_LABEL)) == sorted(PORTS)
    for layer in (tech.VIA1, tech.MET2, tech.VIA2, tech.MET3):
        assert region(layout, top, layer).is_empty(), f"{layer.name} drawn"


def test_the_configuration_lists_the_schematic_ports():
    assert configured("pfet_mirror")["ports"] == " ".join(PORTS)


# Common centroid

def test_the_drawn_row_is_the_intended_common_centroid_order(mirror_layout):
    defects = centroid_defects(*mirror_layout, mirror.ORDER)
    print(f"drawn order {drawn_order(*mirror_layout)}")
    assert defects == []


def test_two_swapped_units_are_found(mirror_layout):
    layout, top = mirror_layout
    swapped = layout.dup()
    texts = swapped.layer(*tech.MET1_LABEL.pair)
    for shape in swapped.top_cell().shapes(texts).each():
        if shape.text_string in ("U0", "U2"):
            shape.text_string = "U2" if shape.text_string == "U0" else "U0"
    defects = centroid_defects(swapped, swapped.top_cell(), mirror.ORDER)
    print(f"defects after swapping U0 and U2: {defects}")
    assert defects


def test_an_order_off_the_centroid_is_refused():
    order = list(mirror.ORDER)
    order[1], order[2] = order[2], order[1]
    with pytest.raises(ValueError, match="common-centroid"):
        mirror.pfet_mirror(order=tuple(order))


# Bad parameters

@pytest.mark.parametrize("settings, words", [
    ({"width": 0.41}, "at least 0.42"),
    ({"length": 0.3}, "at least 0.35"),
    ({"width": 1.005}, "multiple"),
    ({"order": mirror.ORDER[:-1]}, "once"),
    ({"order": mirror.ORDER[:-1] + ("U1",)}, "once"),
])
def test_a_bad_parameter_raises_and_writes_nothing(tmp_path, monkeypatch, settings, words):
    monkeypatch.setitem(build.GENERATORS, "pfet_mirror",
                        functools.partial(mirror.pfet_mirror, **settings))
    with pytest.raises(ValueError, match=words):
        build.build(["pfet_mirror"], tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_the_least_width_builds(tmp_path, monkeypatch):
    monkeypatch.setitem(build.GENERATORS, "pfet_mirror",
                        functools.partial(mirror.pfet_mirror, width=0.42))
    (path,) = build.build(["pfet_mirror"], tmp_path)
    layout, top = read_layout(path)
    assert {channel.width() for channel in gates(layout, top)} == {420}
