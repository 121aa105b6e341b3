"""PNP array layout."""
from __future__ import annotations

import functools
import re
import tomllib

import klayout.db as kdb
import pytest

from intratherm import build, tech
from intratherm.primitives import pnp
from tests.conftest import ROOT, labels, region

DBU_PER_UM = round(1 / tech.DBU)

# Conductors from diffusion up to met4, and the pairs that touch through a cut
CONDUCTORS = (tech.DIFF, tech.TAP, tech.LICON, tech.LI, tech.MCON, tech.MET1, tech.VIA1,
              tech.MET2, tech.VIA2, tech.MET3, tech.VIA3, tech.MET4)
CONTACTS = ((tech.DIFF, tech.LICON), (tech.TAP, tech.LICON), (tech.LICON, tech.LI),
            (tech.LI, tech.MCON), (tech.MCON, tech.MET1), (tech.MET1, tech.VIA1),
            (tech.VIA1, tech.MET2), (tech.MET2, tech.VIA2), (tech.VIA2, tech.MET3),
            (tech.MET3, tech.VIA3), (tech.VIA3, tech.MET4))


def emitters(layout, top):
    """p+ emitters: diffusion inside an n-well under the PNP marker."""
    well = region(layout, top, tech.NWELL) & region(layout, top, tech.PNPID)
    return [emitter.bbox() for emitter in (region(layout, top, tech.DIFF) & well).each()]


def nets_at(layout, top, probes):
    """Name of the labelled net under each probe (layer, x, y in um), or None where there is none.

    Connectivity is extracted with klayout.db from the conductors and the top cell's labels,
    so a short between two ports shows as a name that joins both.
    """
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for conductor in CONDUCTORS:
        layers[conductor] = extractor.make_layer(layout.layer(*conductor.pair), conductor.name)
        extractor.connect(layers[conductor])
    for lower, upper in CONTACTS:
        extractor.connect(layers[lower], layers[upper])
    for metal, label_layer in tech.LABEL_OF.items():
        texts = extractor.make_text_layer(layout.layer(*label_layer.pair), label_layer.name)
        extractor.connect(layers[metal], texts)
    extractor.extract_netlist()

    names = []
    for layer, x, y in probes:
        net = extractor.probe_net(layers[layer], kdb.DPoint(x, y))
        names.append(None if net is None else net.expanded_name())
    return names


def assert_ports_on_metal(layout, top, where):
    """Each port is labelled in the top cell on its metal, at a point on that metal."""
    for port, metal in where.items():
        found = labels(layout, top, tech.LABEL_OF[metal])
        assert port in found, f"{port} not labelled on {metal.name}"
        point = found[port]
        x, y = round(point.x * DBU_PER_UM), round(point.y * DBU_PER_UM)
        spot = kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1))
        assert not (spot & region(layout, top, metal)).is_empty(), f"{port} label is off its metal"


def schematic(cell):
    """Ports of the cell's subcircuit and the model of each device, in deck order."""
    text = (ROOT / f"cells/{cell}.spice").read_text()
    ports = re.search(rf"^\.subckt {cell} (.+)$", text, re.M).group(1).split()
    devices = re.findall(r"^X\S+ .* (sky130_fd_pr__pnp_05v5_\S+)$", text, re.M)
    return ports, devices


def configured(cell):
    """The cell's own [[cell]] entry in the front-end sign-off configuration."""
    config = tomllib.loads((ROOT / "signoff/frontend.toml").read_text())
    (entry,) = [entry for entry in config["cell"] if entry["name"] == cell]
    return entry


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
    assert_ports_on_metal(layout, top, {"EA": tech.MET2, "EB": tech.MET3, "B": tech.MET1,
                                        "VSS": tech.MET1})


def test_each_unit_is_wired_to_its_port(array_layout):
    """Emitters of Q_A on EA and of Q_B on EB, their bases on B, dummies wholly on VSS."""
    layout, top, _ = array_layout
    unit = pnp.unit_geometry(pnp.W3P40)
    pitch = unit.min_pitch
    base_ring = unit.base_inner + pnp.BASE_TAP_W / 2
    expected = {"A": ["EA", "B"], "B": ["EB", "B"], "d": ["VSS", "VSS"]}
    sites = [(column - 1, 1 - row, role) for row, roles in enumerate(pnp.CROSS_ROLES)
             for column, role in enumerate(roles)]
    probes = []
    for i, j, _ in sites:
        probes += [(tech.DIFF, i * pitch, j * pitch), (tech.TAP, i * pitch + base_ring, j * pitch)]
    nets = nets_at(layout, top, probes)
    for (i, j, role), emitter, base in zip(sites, nets[::2], nets[1::2]):
        print(f"site ({i:+d}, {j:+d}) role {role}: emitter on {emitter}, base on {base}")
        assert [emitter, base] == expected[role]


def test_schematic_ports_match_the_configuration():
    ports, devices = schematic("pnp_array")
    assert ports == ["EA", "EB", "B", "VSS"]
    assert configured("pnp_array")["ports"] == " ".join(ports)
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
