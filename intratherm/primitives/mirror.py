"""PFET current mirror row."""
from __future__ import annotations

import gdstk

from .. import tech
from ..geometry import Box, box, hull, label, tap
from ..tech import on_grid
from .mosfet import Mosfet, mosfet, place

# Sources west to east between the row-end dummies. The six units lie together, so that
# their drains fan out to the switch row without crossing another line, and the copies
# and PG sit at the west end, nearest the op-amp.
ORDER = ("SENSE", "BIAS", "LA", "R1", "U0", "U2", "U4", "U5", "U3", "U1", "R2", "LB")

# Sources that must lie mirror-symmetric about one centre, pair by pair
PAIRS = (("U0", "U1"), ("U2", "U3"), ("U4", "U5"), ("R1", "R2"), ("LA", "LB"))
REFERENCE = ("R1", "R2")

WIDTH = 1.0
LENGTH = 8.0

DRAIN_RISE = 0.75         # drain columns above the devices' n-well, where the top connects
RAIL_GAP = 0.25           # source strips to the VDD rail
RAIL_HEIGHT = 0.6
TAP_HEIGHT = tech.LICON_W + 2 * tech.TAP_ENC_LICON


def pfet_mirror(width: float = WIDTH, length: float = LENGTH,
                order: tuple[str, ...] = ORDER) -> gdstk.Cell:
    """Reference, bias legs, six DEM units and two copies in one row of pfet_01v8_lvt.

    Every gate lies on one poly strip (PG). Sources run south to the VDD rail and n-tap,
    drains north to the cell's upper edge, where each is labelled with its port. The
    reference pair's drains join the gate line. A dummy with every terminal on VDD ends
    the row at each side.
    """
    _check_order(order)
    device = mosfet("pfet_lvt", width, length)
    top = gdstk.Cell("pfet_mirror")

    # Place the sources as close as the gate contacts let the next diffusion come
    pitch = _pitch(device)
    dummy_pitch = max(pitch, on_grid(device.layer_extent(tech.POLY)[3]
                                     - device.layer_extent(tech.POLY)[1] + tech.POLY_SPACE))
    xs = [dummy_pitch + k * pitch for k in range(len(order))]
    xs = [0.0, *xs, xs[-1] + dummy_pitch]
    placed = [place(top, device, (x, 0.0), rotation=1) for x in xs]
    sources = dict(zip(order, placed[1:-1]))

    # Join the gates in poly
    first, last = placed[1].layer_extent(tech.POLY), placed[-2].layer_extent(tech.POLY)
    box(top, tech.POLY, (first[0], first[1], last[2], last[3]))

    # Cover the row with one implant and one LVT marker, since the devices' own ones sit
    # closer than psd.2 and lvtn.2
    for layer in (tech.PSDM, tech.LVTN):
        extents = [unit.layer_extent(layer) for unit in placed]
        box(top, layer, hull(extents))

    # Run sources to the VDD rail
    rail_top = on_grid(min(unit.terminals[0][1] for unit in placed) - RAIL_GAP)
    rail = (placed[0].extent[0], rail_top - RAIL_HEIGHT, placed[-1].extent[2], rail_top)
    for unit in placed:
        strip = unit.terminals[0]
        box(top, tech.MET1, (strip[0], rail_top - RAIL_HEIGHT, strip[2], strip[3]))
    box(top, tech.MET1, rail)
    label(top, tech.MET1, "VDD", (rail[0] + rail[2]) / 2, (rail[1] + rail[3]) / 2)

    # Tie the well under the rail
    tap_box = (rail[0] + tech.NWELL_ENC_NTAP, rail[1] - TAP_HEIGHT, rail[2] - tech.NWELL_ENC_NTAP,
               rail[1])
    tap(top, tap_box, tech.NSDM)
    wells = hull([unit.layer_extent(tech.NWELL) for unit in placed])
    box(top, tech.NWELL, (rail[0], tap_box[1] - tech.NWELL_ENC_NTAP, rail[2], wells[3]))

    # Run drains north to the upper edge
    edge = on_grid(wells[3] + DRAIN_RISE)
    for name, unit in sources.items():
        if name in REFERENCE:
            continue
        strip = unit.terminals[1]
        box(top, tech.MET1, (strip[0], strip[1], strip[2], edge))
        label(top, tech.MET1, name, (strip[0] + strip[2]) / 2, edge - 0.1)

    # Join the reference drains to the gate line, and bring the westmost out as PG
    for name in REFERENCE:
        _join(top, sources[name].gates[0], sources[name].terminals[1])
    west = min(REFERENCE, key=order.index)
    strip = sources[west].terminals[1]
    box(top, tech.MET1, (strip[0], strip[1], strip[2], edge))
    label(top, tech.MET1, "PG", (strip[0] + strip[2]) / 2, edge - 0.1)

    # Tie each dummy's gate and drain to its source
    for dummy in (placed[0], placed[-1]):
        _join(top, dummy.gates[0], dummy.terminals[1])
        _join(top, dummy.gates[0], dummy.terminals[0])
    return top


def _pitch(device: Mosfet) -> float:
    """Row pitch of the turned device: its gate contacts' licon.9 room to the next diffusion."""
    diffusion = device.layer_extent(tech.DIFF)
    north = max(contact[3] for contact in device.gate_contacts)
    return on_grid(north - diffusion[1] + tech.POLY_LICON_PDIFF_SPACE)


def _join(top: gdstk.Cell, pad: Box, strip: Box) -> None:
    """Join a gate pad to a diffusion strip at the end of the gate where the strip lies."""
    if strip[1] > pad[3]:
        corner = (pad[0], pad[3] - tech.MET1_W * 2, strip[2], strip[3])
    else:
        corner = (pad[0], strip[1], strip[2], pad[1] + tech.MET1_W * 2)
    box(top, tech.MET1, corner)


def _check_order(order: object) -> None:
    if not isinstance(order, (tuple, list)) or sorted(order) != sorted(ORDER):
        raise ValueError(f"order must place each of {', '.join(ORDER)} once, got {order!r}")
    sums = {a: order.index(a) + order.index(b) for a, b in PAIRS}
    if len(set(sums.values())) != 1:
        raise ValueError(f"the pairs {PAIRS} do not share one centre in {order}, so the order "
                         "is not common-centroid")
