"""DEM switch tile layout."""
from __future__ import annotations

import functools
import re

import gdstk
import klayout.db as kdb
import pytest

from intratherm import build, tech
from intratherm.build import write_gds
from intratherm.primitives import switch
from tests.conftest import ROOT, labels, read_layout, region
from tests.test_pfet_mirror import Nets, gates
from tests.test_pnp import DBU_PER_UM, assert_ports_on_metal, configured

LINES = ("EA", "EB", "VDD", "VSS")

# Spacing each layer keeps from a tile's west and east edges, twice over across a junction
SPACINGS = {
    tech.DIFF: tech.DIFFTAP_SPACE, tech.TAP: tech.DIFFTAP_SPACE, tech.POLY: tech.POLY_SPACE,
    tech.NPC: tech.NPC_SPACE, tech.LICON: tech.LICON_SPACE, tech.LI: tech.LI_SPACE,
    tech.MCON: tech.MCON_SPACE, tech.MET1: tech.MET1_SPACE, tech.LVTN: tech.LVTN_SPACE,
}

# Layers that may run to the edges and merge with the neighbour's
MERGING = (tech.NWELL, tech.NSDM, tech.PSDM)


def schematic_ports():
    text = (ROOT / "cells/dem_switch.spice").read_text()
    return re.search(r"^\.subckt dem_switch (.+)$", text, re.M).group(1).split()


def schematic_devices():
    """Name, model, width and length of each device in the deck."""
    found = []
    for line in (ROOT / "cells/dem_switch.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            sizes = dict(word.split("=") for word in words[6:])
            found.append((words[0], words[5], sizes["w"], sizes["l"]))
    return found


@pytest.fixture(scope="module")
def tile(tmp_path_factory):
    return read_layout(write_gds(switch.dem_switch(), tmp_path_factory.mktemp("gds") / "dem_switch.gds"))


@pytest.fixture(scope="module")
def pair(tmp_path_factory):
    """Two tiles abutted at the tile's width, as the front end's row places them."""
    cell = switch.dem_switch()
    (x0, _), (x1, _) = cell.bounding_box()
    row = gdstk.Cell("dem_switch_pair")
    for k in range(2):
        row.add(gdstk.Reference(cell, (k * (x1 - x0), 0.0)))
    layout, top = read_layout(write_gds(row, tmp_path_factory.mktemp("gds") / "dem_switch_pair.gds"))
    return layout, top, round((x1 - x0) * DBU_PER_UM)


def devices(layout, top):
    """Each channel by role: the steering pair under LVTN, the inverter in and out of the well."""
    low_threshold = region(layout, top, tech.LVTN)
    well = region(layout, top, tech.NWELL)
    found = {}
    steering = []
    for channel in gates(layout, top):
        spot = kdb.Region(channel)
        if not (spot & low_threshold).is_empty():
            steering.append(channel)
        elif not (spot & well).is_empty():
            found["XMP"] = channel
        else:
            found["XMN"] = channel
    if len(steering) == 2:
        found["XSA"], found["XSB"] = sorted(steering, key=lambda b: b.left)
    return found


def models(layout, top):
    """The device each channel's layers make, from its implant, well and LVT marker."""
    marks = {layer: region(layout, top, layer)
             for layer in (tech.NSDM, tech.PSDM, tech.NWELL, tech.LVTN)}
    found = {}
    for name, channel in devices(layout, top).items():
        over = {layer for layer, shapes in marks.items()
                if not (kdb.Region(channel) & shapes).is_empty()}
        if over == {tech.NSDM}:
            found[name] = "nfet_01v8"
        elif over == {tech.PSDM, tech.NWELL}:
            found[name] = "pfet_01v8"
        elif over == {tech.PSDM, tech.NWELL, tech.LVTN}:
            found[name] = "pfet_01v8_lvt"
        else:
            found[name] = f"unknown ({', '.join(sorted(layer.name for layer in over))})"
    return found


def terminal_nets(layout, top):
    """(gate, west, east) net of each device; gates run north to south."""
    nets = Nets(layout, top)
    found = {}
    for name, channel in devices(layout, top).items():
        y = channel.center().y
        found[name] = (nets.at(tech.POLY, channel.center().x, y),
                       nets.at("sd", channel.left - 100, y), nets.at("sd", channel.right + 100, y))
    return found


def labelled_metal(layout, top):
    """The merged met1 polygon under each met1 label."""
    metal = region(layout, top, tech.MET1)
    found = {}
    for name, point in labels(layout, top, tech.MET1_LABEL).items():
        x, y = round(point.x * DBU_PER_UM), round(point.y * DBU_PER_UM)
        spot = kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1))
        (piece,) = list(metal.interacting(spot).each())
        found[name] = piece.bbox()
    return found


# Devices

def test_four_channels_of_the_schematic_size(tile):
    found = devices(*tile)
    expected = {name: (round(float(w) * DBU_PER_UM), round(float(l) * DBU_PER_UM))
                for name, _, w, l in schematic_devices()}
    for name, channel in sorted(found.items()):
        print(f"{name}: W {channel.height()} nm, L {channel.width()} nm")
    assert len(gates(*tile)) == 4
    assert {name: (channel.height(), channel.width()) for name, channel in found.items()} == expected


def test_each_device_is_of_its_schematic_kind(tile):
    expected = {name: model.removeprefix("sky130_fd_pr__")
                for name, model, _, _ in schematic_devices()}
    print(f"kinds {models(*tile)}")
    assert models(*tile) == expected


def test_each_terminal_is_on_its_net(tile):
    found = terminal_nets(*tile)
    for name, (gate, west, east) in sorted(found.items()):
        print(f"{name}: gate {gate}, diffusion {west} / {east}")
    inverted = found["XSA"][0]
    assert inverted not in schematic_ports()
    assert found["XSA"] == (inverted, "EA", "U")
    assert found["XSB"] == ("D", "U", "EB")
    assert found["XMP"][0] == found["XMN"][0] == "D"
    assert set(found["XMP"][1:]) == {inverted, "VDD"}
    assert set(found["XMN"][1:]) == {inverted, "VSS"}


def test_the_steering_pair_is_mirror_image(tile):
    found = devices(*tile)
    west, east = found["XSA"], found["XSB"]
    _, _, u_west = terminal_nets(*tile)["XSA"]
    print(f"XSA at x {west.center().x} nm, XSB at {east.center().x} nm, shared side {u_west}")
    assert (west.bottom, west.top) == (east.bottom, east.top)
    assert u_west == "U"


# Wells and taps

def test_the_well_and_substrate_are_tapped(tile):
    layout, top = tile
    nets = Nets(layout, top)
    well = region(layout, top, tech.NWELL)
    taps = list(region(layout, top, tech.TAP).each())
    inside = [t.bbox() for t in taps if not (kdb.Region(t) & well).is_empty()]
    outside = [t.bbox() for t in taps if (kdb.Region(t) & well).is_empty()]
    print(f"{well.count()} n-well, {len(inside)} n+ tap, {len(outside)} p+ tap")
    assert well.count() == 1
    assert inside and outside
    assert (kdb.Region(inside[0]) - well).is_empty()
    assert {nets.at(tech.TAP, b.center().x, b.center().y) for b in inside} == {"VDD"}
    assert {nets.at(tech.TAP, b.center().x, b.center().y) for b in outside} == {"VSS"}
    assert not (region(layout, top, tech.NSDM) & kdb.Region(inside[0])).is_empty()
    assert not (region(layout, top, tech.PSDM) & kdb.Region(outside[0])).is_empty()


def test_the_p_tap_is_next_to_the_nfet(tile):
    layout, top = tile
    nfet = devices(layout, top)["XMN"]
    well = region(layout, top, tech.NWELL)
    taps = [t.bbox() for t in region(layout, top, tech.TAP).each()
            if (kdb.Region(t) & well).is_empty()]
    distance = min(t.bottom - nfet.top for t in taps)
    print(f"p+ tap {distance} nm north of the nfet's channel")
    assert 0 < distance < 1000


# Ports

def test_ports_are_labelled_on_met1_and_nothing_is_above_it(tile):
    layout, top = tile
    ports = schematic_ports()
    assert_ports_on_metal(layout, top, {port: tech.MET1 for port in ports})
    print(f"met1 labels {sorted(labels(layout, top, tech.MET1_LABEL))}")
    assert sorted(labels(layout, top, tech.MET1_LABEL)) == sorted(ports)
    for layer in (tech.VIA1, tech.MET2, tech.VIA2, tech.MET3):
        assert region(layout, top, layer).is_empty(), f"{layer.name} drawn"


def test_pins_and_lines_reach_their_edges(tile):
    layout, top = tile
    edge = top.bbox()
    pieces = labelled_metal(layout, top)
    for name, piece in sorted(pieces.items()):
        print(f"{name}: met1 {piece}")
    assert pieces["U"].top == edge.top
    assert pieces["D"].bottom == edge.bottom
    for name in LINES:
        assert (pieces[name].left, pieces[name].right) == (edge.left, edge.right), name
    assert len(set(pieces.values())) == len(pieces), "two ports share one met1 shape"


def test_lines_lie_between_the_pins(tile):
    pieces = labelled_metal(*tile)
    order = sorted(LINES, key=lambda name: -pieces[name].top)
    print(f"north to south: U, {', '.join(order)}, D")
    assert all(pieces["U"].bottom > pieces[name].top for name in LINES)
    assert all(pieces["D"].top < pieces[name].bottom for name in LINES)


# Abutment

def test_only_wells_implants_and_lines_come_near_the_side_edges(tile):
    layout, top = tile
    edge = top.bbox()
    lines = kdb.Region()
    for piece in labelled_metal(layout, top).values():
        if (piece.left, piece.right) == (edge.left, edge.right):
            lines.insert(piece)
    for layer, spacing in SPACINGS.items():
        margin = round(spacing * DBU_PER_UM / 2)
        bands = kdb.Region(kdb.Box(edge.left, edge.bottom, edge.left + margin, edge.top))
        bands.insert(kdb.Box(edge.right - margin, edge.bottom, edge.right, edge.top))
        near = region(layout, top, layer) & bands
        if layer == tech.MET1:
            near -= lines
        print(f"{layer.name}: {near.count()} shapes within {margin} nm of a side edge")
        assert near.is_empty(), f"{layer.name} within {margin} nm of a side edge"


def test_two_tiles_merge_their_lines_and_wells(pair):
    layout, top, pitch = pair
    metal = region(layout, top, tech.MET1)
    spanning = [piece for piece in metal.each() if piece.bbox().width() == 2 * pitch]
    print(f"pitch {pitch} nm, {len(spanning)} met1 lines span both tiles")
    assert len(spanning) == len(LINES)
    for layer in MERGING:
        pieces = list(region(layout, top, layer).each())
        joined = [piece for piece in pieces if piece.bbox().width() == 2 * pitch]
        print(f"{layer.name}: {len(pieces)} shapes, {len(joined)} across both tiles")
        assert joined


def test_two_tiles_keep_their_spacing_across_the_junction(pair):
    layout, top, pitch = pair
    for layer, spacing in SPACINGS.items():
        shapes = region(layout, top, layer)
        west = shapes & kdb.Region(kdb.Box(-1, top.bbox().bottom, pitch, top.bbox().top))
        east = shapes - west
        if layer == tech.MET1:
            lines = kdb.Region([p for p in shapes.each() if p.bbox().width() == 2 * pitch])
            west, east = west - lines, east - lines
        errors = west.separation_check(east, round(spacing * DBU_PER_UM))
        print(f"{layer.name}: {errors.count()} spacing errors across the junction")
        assert errors.is_empty()


# Bad parameters

@pytest.mark.parametrize("settings, words", [
    ({"width": 0.41}, "at least 0.42"),
    ({"length": 0.3}, "at least 0.35"),
    ({"width": 2.005}, "multiple"),
])
def test_a_bad_parameter_raises_and_writes_nothing(tmp_path, monkeypatch, settings, words):
    monkeypatch.setitem(build.GENERATORS, "dem_switch",
                        functools.partial(switch.dem_switch, **settings))
    with pytest.raises(ValueError, match=words):
        build.build(["dem_switch"], tmp_path)
    print(f"{settings} refused, {len(list(tmp_path.iterdir()))} files written")
    assert list(tmp_path.iterdir()) == []


def test_the_least_width_builds(tmp_path, monkeypatch):
    monkeypatch.setitem(build.GENERATORS, "dem_switch",
                        functools.partial(switch.dem_switch, width=0.42))
    (path,) = build.build(["dem_switch"], tmp_path)
    layout, top = read_layout(path)
    widths = {name: channel.height() for name, channel in devices(layout, top).items()}
    print(f"channel widths {widths}")
    assert widths["XSA"] == widths["XSB"] == 420


def test_the_configuration_lists_the_schematic_ports():
    assert configured("dem_switch")["ports"] == " ".join(schematic_ports())
