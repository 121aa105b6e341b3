"""MOS devices from Magic."""
from __future__ import annotations

import gdstk
import pytest

from intratherm import magic, tech
from intratherm.primitives import mosfet


def channels(device):
    """(width, length) of each gate over the diffusion, from the drawn polygons."""
    diffusion = device.layer_extent(tech.DIFF)
    found = []
    for polygon in device.cell.get_polygons(layer=tech.POLY.layer, datatype=tech.POLY.datatype):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if y0 < diffusion[1] and y1 > diffusion[3]:
            found.append((round(diffusion[3] - diffusion[1], 3), round(x1 - x0, 3)))
    return sorted(found)


@pytest.mark.parametrize("kind, width, length, fingers", [
    ("pfet_lvt", 1.0, 8.0, 1),
    ("pfet_lvt", 4.0, 2.0, 4),
    ("nfet", 0.42, 0.15, 1),
    ("pfet", 1.0, 20.0, 1),
])
def test_the_kit_generator_draws_the_size_asked_for(kind, width, length, fingers):
    device = mosfet.mosfet(kind, width, length, fingers)
    print(f"{device.cell.name}: channels {channels(device)}, "
          f"{len(device.terminals)} strips, {len(device.gates)} gate pads")
    assert channels(device) == [(width, length)] * fingers
    assert len(device.terminals) == fingers + 1
    assert len(device.gates) == fingers


def test_gate_pads_at_both_ends():
    device = mosfet.mosfet("nfet", 1.0, 1.0, 2, north=True, south=True)
    diffusion = device.layer_extent(tech.DIFF)
    north = [pad for pad in device.gates if pad[1] > diffusion[3]]
    south = [pad for pad in device.gates if pad[3] < diffusion[1]]
    assert len(north) == len(south) == 2


def test_terminals_run_west_to_east_over_the_diffusion():
    device = mosfet.mosfet("pfet_lvt", 2.0, 0.5, 3)
    lefts = [strip[0] for strip in device.terminals]
    assert lefts == sorted(lefts)
    diffusion = device.layer_extent(tech.DIFF)
    assert all(diffusion[0] <= strip[0] and strip[2] <= diffusion[2] for strip in device.terminals)


@pytest.mark.parametrize("rotation, reflected", [(0, False), (1, False), (2, True), (3, True)])
def test_placed_pads_land_where_gdstk_puts_the_metal(rotation, reflected):
    cell = gdstk.Cell("turned")
    device = mosfet.mosfet("pfet_lvt", 1.0, 8.0)
    placed = mosfet.place(cell, device, (10.0, 5.0), rotation=rotation, x_reflection=reflected)
    cell.flatten()
    metal = {tuple(round(v, 3) for corner in polygon.bounding_box() for v in corner)
             for polygon in cell.get_polygons(layer=tech.MET1.layer, datatype=tech.MET1.datatype)}
    pads = {tuple(round(v, 3) for v in pad) for pad in placed.terminals + placed.gates}
    print(f"rotation {rotation}, reflected {reflected}: pads {sorted(pads)}")
    assert pads <= metal


@pytest.mark.parametrize("kind, width, length, fingers, words", [
    ("nfet", 0.41, 0.15, 1, "width must be at least 0.42"),
    ("nfet", 0.42, 0.14, 1, "length must be at least 0.15"),
    ("pfet_lvt", 1.0, 0.34, 1, "length must be at least 0.35"),
    ("pfet", 1.005, 1.0, 1, "multiple"),
    ("pfet", 1.0, 1.0, 0, "positive count"),
    ("pfet", 1.0, 1.0, 2.0, "positive count"),
    ("pfet", "1", 1.0, 1, "width"),
    ("nfet_lvt", 1.0, 1.0, 1, "no MOS kind"),
])
def test_a_size_without_a_device_raises(kind, width, length, fingers, words):
    with pytest.raises(ValueError, match=words):
        mosfet.mosfet(kind, width, length, fingers)


def test_the_least_sizes_draw():
    for kind, (_, width, length) in mosfet.KINDS.items():
        device = mosfet.mosfet(kind, width, length)
        assert channels(device) == [(width, length)]


def test_a_device_needs_a_gate_contact():
    with pytest.raises(ValueError, match="gate contacts"):
        mosfet.mosfet("nfet", 1.0, 1.0, north=False, south=False)


def test_a_drawing_that_departs_from_the_size_is_refused(monkeypatch):
    """Magic clamps a size it refuses with a message only; the check after drawing catches it."""
    real = magic.run

    def widened(script, settings):
        settings = dict(settings, parameters=settings["parameters"].replace("w 1.00", "w 1.20"))
        return real(script, settings)

    monkeypatch.setattr(magic, "run", widened)
    mosfet._drawn.cache_clear()
    try:
        with pytest.raises(magic.MagicError, match="diffusion"):
            mosfet.mosfet("pfet", 1.0, 0.5)
    finally:
        mosfet._drawn.cache_clear()
