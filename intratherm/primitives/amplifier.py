"""Bias loop op-amp."""
from __future__ import annotations

import functools
import math
from dataclasses import dataclass

import gdstk

from .. import magic, tech
from ..geometry import Box, box, hull, label, outline, tap
from ..tech import on_grid
from .mosfet import Mosfet, Placed, check, mosfet, place

PAIR_WIDTH = 16.0
PAIR_LENGTH = 2.0
PAIR = ("AABB", "BBAA")
PAIR_ROOM = 4               # pair fingers in a row, dummies aside, that the floorplan holds
RZ_LENGTH = 72.0
RZ_SEGMENTS = 6
RZ_WIDTH = 0.35
HIGH_PO = "sky130_fd_pr__res_high_po_0p35"

# Routing pitches in um
WIRE = 0.23                 # met1 wire
LI_WIRE = 0.17              # li1 wire
PAD = 0.29                  # met1 over one mcon (m1.5 on every side)
TRACK_PITCH = PAD + tech.MET1_SPACE
TRACK_CLEARANCE = tech.MET1_SPACE + PAD / 2   # from a device's diffusion edge to its first track
TAP_GAP = 0.3               # from a tap to the nfets on either side (difftap.3)
LI_PAD_INSET = 0.03         # Magic's li1 over a gate contact lies this far inside its met1 in y
LI_PAD_OVERHANG = 0.02      # and this far outside it in x
RESISTOR_PITCH = 0.83       # Magic's own pitch for res_high_po_0p35 (poly.9 / urpm)

# Outline: the left column holds the pfets in one n-well, the right column the nfets
WEST_EDGE = -11.25
EAST_EDGE = 29.1
TOP_EDGE = 0.0
VDD_X = -11.0               # VDD down the west side
RIGHT_X = 11.25             # west diffusion edge of the right column
BUS_X = 10.95               # GO bus and PB drop, west of the right column
VSS_X = 28.55               # VSS down the east side
CROSS_X = (28.15, 28.95)    # li1 jumpers of the east ports under VSS


@dataclass
class _Nets:
    """Pair strips and gates of one row, west to east."""

    strips: list[str]
    gates: list[str]


def bias_amp(pair: tuple[str, str] = PAIR) -> gdstk.Cell:
    """The bias loop's op-amp, with its input pair drawn as a cross-coupled quad.

    `pair` names the side of each finger of the pair's north and south rows, west to east,
    A for XM1 (INA) and B for XM2 (INB). Fingers go in twos around a shared drain.
    """
    width = _check_pair(pair)
    return _draw(pair, width)


def _check_pair(pair: object) -> float:
    """Raise ValueError for a pair the floorplan cannot draw; returns the finger width."""
    if not isinstance(pair, tuple) or len(pair) != 2 or not all(isinstance(r, str) for r in pair):
        raise ValueError(f"pair must be two rows of A and B, got {pair!r}")
    for row in pair:
        if set(row) - {"A", "B"} or not row:
            raise ValueError(f"pair row {row!r} may hold only A and B fingers")
        units = [row[k:k + 2] for k in range(0, len(row), 2)]
        if len(row) % 2 or any(unit not in ("AA", "BB") for unit in units):
            raise ValueError(f"pair row {row!r} must run in twos (AA or BB) from its west end, "
                             "because each two fingers share a drain")
    fingers = "".join(pair)
    if fingers.count("A") != fingers.count("B"):
        raise ValueError(f"pair {pair!r} gives XM1 and XM2 unequal finger counts")
    width = round(PAIR_WIDTH / fingers.count("A"), 6)
    check("pfet_lvt", width, PAIR_LENGTH, len(pair[0]) + 2)
    if len(pair[0]) != len(pair[1]) or len(pair[0]) > PAIR_ROOM:
        raise ValueError(f"pair rows {pair!r} must be equal and at most {PAIR_ROOM} fingers "
                         "long to fit between the VDD line and the east verticals")
    return width


def _row_nets(row: str) -> _Nets:
    """Nets of a pair row, with a dummy finger tied to TAIL at each end."""
    drains = {"A": "N1", "B": "GO"}
    inputs = {"A": "INA", "B": "INB"}
    strips, gates = ["TAIL", "TAIL"], ["TAIL"]
    for k in range(0, len(row), 2):
        strips += [drains[row[k]], "TAIL"]
        gates += [inputs[row[k]]] * 2
    return _Nets(strips + ["TAIL"], gates + ["TAIL"])


def _draw(pair: tuple[str, str], width: float) -> gdstk.Cell:
    cell = gdstk.Cell("bias_amp")

    tail = mosfet("pfet_lvt", 4, 1, 8)
    pair_device = mosfet("pfet_lvt", width, PAIR_LENGTH, len(pair[0]) + 2)
    floor = mosfet("pfet", 1, 20)
    injector = mosfet("pfet", 0.42, 1)
    mirror = mosfet("nfet", 2, 8, 2)
    loads = mosfet("nfet", 1, 8, 2)
    second = mosfet("nfet", 2, 8, 2)
    hold = mosfet("nfet", 5, 5)
    pulldown = mosfet("nfet", 4, 0.15)

    # Top rail and tail source
    rail = (WEST_EDGE, -0.59, 7.7, TOP_EDGE)
    tap(cell, (-10.5, -0.59, 7.6, -0.18), tech.NSDM)
    box(cell, tech.MET1, rail)
    label(cell, tech.MET1, "VDD", WEST_EDGE + 0.3, -0.3)
    gate_top = -0.89

    # Offset the tail by one pitch so that its TAIL strips line up with the first row's,
    # since two contacts 0.21 um apart on the shared track break ct.2
    tail_placed = place(cell, tail, (-1.29, gate_top - _pads(tail)[3]))
    tail_strips = ["VDD", "PB", "VDD", "TAIL", "VDD", "TAIL", "VDD", "PB", "VDD"]
    _merge_pads(cell, tail_placed, ["PB"] * 8)

    # Gap tracks between the tail and the pair's first row
    tail_bottom = _diff(tail_placed)[1]
    t_vdd = tail_bottom - TRACK_CLEARANCE
    t_pb, t_tail, t_go, t_n1 = (t_vdd - k * TRACK_PITCH for k in (1, 2, 3, 4))
    row1_top = t_n1 - TRACK_CLEARANCE

    # Pair rows facing each other across the input channel
    nets1, nets2 = _row_nets(pair[0]), _row_nets(pair[1])
    pair_diff = _rel(pair_device, tech.DIFF)
    row1 = place(cell, pair_device, (0, row1_top + pair_diff[1]), x_reflection=True)
    row1_pad_bottom = min(g[1] for g in row1.gates)
    row2_pad_top = row1_pad_bottom - 1.0
    row2 = place(cell, pair_device, (0, row2_pad_top - _pads(pair_device)[3]))
    row2_bottom = _diff(row2)[1]
    l_n1 = row2_bottom - TRACK_CLEARANCE
    l_go, l_tail = l_n1 - TRACK_PITCH, l_n1 - 2 * TRACK_PITCH

    # East verticals that join the rows' drains and tails
    east = max(_diff(row1)[2], _diff(tail_placed)[2])
    x_n1, x_go, x_tail = (on_grid(east + 0.435 + 0.5 * k) for k in range(3))
    x_injector = on_grid(x_tail + 0.45)

    # Tail strips to VDD, PB and TAIL; row strips to TAIL, GO and N1
    _tracks(cell, tail_placed, tail_strips, {"VDD": t_vdd, "PB": t_pb, "TAIL": t_tail}, -1)
    _tracks(cell, row1, nets1.strips, {"TAIL": t_tail, "GO": t_go, "N1": t_n1}, +1)
    _tracks(cell, row2, nets2.strips, {"N1": l_n1, "GO": l_go, "TAIL": l_tail}, -1)
    _bars(cell, [(tail_placed, tail_strips)], "VDD", t_vdd, extra=(VDD_X,))
    _bars(cell, [(tail_placed, tail_strips)], "PB", t_pb, extra=(BUS_X,))
    _bars(cell, [(tail_placed, tail_strips), (row1, nets1.strips)], "TAIL", t_tail,
          extra=(x_tail,))
    _bars(cell, [(row1, nets1.strips)], "GO", t_go, extra=(x_go,))
    _bars(cell, [(row1, nets1.strips)], "N1", t_n1, extra=(x_n1,))
    _bars(cell, [(row2, nets2.strips)], "N1", l_n1, extra=(x_n1,))
    _bars(cell, [(row2, nets2.strips)], "GO", l_go, extra=(x_go,))
    floor_jog = 10.565
    _bars(cell, [(row2, nets2.strips)], "TAIL", l_tail, extra=(x_tail, floor_jog + WIRE / 2))
    _vline(cell, tech.MET1, x_n1, t_n1, l_n1)
    _vline(cell, tech.MET1, x_go, t_go, l_go)
    _vline(cell, tech.MET1, x_tail, t_tail, l_tail)

    # Tie the dummies, then run INA on met1 and INB on li1 across the channel
    for row, nets in ((row1, nets1), (row2, nets2)):
        _tie_end(cell, row, 0)
        _tie_end(cell, row, -1)
        _merge_pads(cell, row, nets.gates)
    _channel(cell, row1, nets1, row2, nets2)

    # Tail gates to PB
    pb_x = on_grid(_diff(tail_placed)[2] + 0.7)
    pads = _pads_of(tail_placed, ["PB"] * 8, "PB")
    box(cell, tech.MET1, (pads[0], pads[1], pb_x + WIRE / 2, pads[3]))
    _vline(cell, tech.MET1, pb_x, t_pb, pads[3])

    # Start-up injector beside the tail
    injector_placed = place(cell, injector, (6.8, gate_top - _pads(injector)[3]))
    source, drain = injector_placed.terminals
    lateral = on_grid((source[1] + source[3]) / 2 - 0.06)
    _hline(cell, tech.MET1, 5.3, source[2], lateral)
    _vline(cell, tech.MET1, 5.415, lateral - WIRE / 2, rail[1] + 0.05)
    _hline(cell, tech.MET1, drain[0], x_injector + WIRE / 2, lateral)
    drop = on_grid(t_pb + TRACK_PITCH)
    _vline(cell, tech.MET1, x_injector, lateral + WIRE / 2, drop)
    _mcon(cell, x_injector, drop)

    # SENSE line from the injector's gate to the east edge
    sense = injector_placed.gates[0]
    box(cell, tech.MET1, (sense[0], sense[1], EAST_EDGE, sense[3]))
    label(cell, tech.MET1, "SENSE", EAST_EDGE - 0.2, (sense[1] + sense[3]) / 2)

    # Pull-down and hold capacitor under the SENSE line
    column = _rel(mirror, tech.DIFF)
    column_x = on_grid(RIGHT_X - column[0])
    column_east = on_grid(column_x + column[2])
    hold_placed = place(cell, hold, (on_grid(column_east - _rel(hold, tech.DIFF)[2]),
                                     sense[3] - 0.06 - _pads(hold)[3]))
    pull_top = sense[1] - tech.MET1_SPACE - 0.02
    pull = place(cell, pulldown, (21.0, pull_top - _pads(pulldown)[3]))
    sense_drop = 20.2
    hold_level = on_grid(_diff(pull)[1] + 1.6)
    _hline(cell, tech.MET1, sense_drop - WIRE / 2, pull.terminals[0][2], hold_level)
    _vline(cell, tech.MET1, sense_drop, hold_level - WIRE / 2, sense[3])
    _tie_end(cell, pull, -1)
    _hline(cell, tech.MET1, pull.terminals[1][0], VSS_X + WIRE / 2, hold_level)

    # Tail mirror XND/XNS, gates and BIAS on the east strip
    hold_bottom = hold_placed.extent[1]
    mirror_placed = place(cell, mirror, (column_x,
                                         hold_bottom - 0.3 - _pads(mirror)[3]))
    _merge_pads(cell, mirror_placed, ["BIAS", "BIAS"])
    _tie_end(cell, mirror_placed, -1)
    mirror_diff = _diff(mirror_placed)
    pb_level = on_grid(mirror_diff[1] + 1.0)
    _hline(cell, tech.MET1, BUS_X - WIRE / 2, mirror_placed.terminals[0][2], pb_level)
    _vline(cell, tech.MET1, BUS_X, pb_level - WIRE / 2, t_pb)
    _east_port(cell, mirror_placed.terminals[2], pb_level, "BIAS", tech.LI)

    # Substrate tap under the mirror
    ptap_top = on_grid(mirror_diff[1] - TAP_GAP)
    ptap = (RIGHT_X, ptap_top - 0.41, VSS_X + WIRE / 2, ptap_top)
    tap(cell, ptap, tech.PSDM)
    box(cell, tech.PSDM, (ptap[0] - tech.SDM_ENC_DIFF, ptap[1] - TAP_GAP + tech.SDM_ENC_DIFF,
                          ptap[2] + tech.SDM_ENC_DIFF, ptap[3] + TAP_GAP - tech.SDM_ENC_DIFF))
    _li_drop(cell, mirror_placed.terminals[1], mirror_diff[1], ptap[3])

    # First-stage loads, strips toward the tap, gates on N1
    loads_top = ptap[1] - TAP_GAP
    loads_diff = _rel(loads, tech.DIFF)
    loads_placed = place(cell, loads, (column_x, loads_top + loads_diff[1]),
                         x_reflection=True)
    _merge_pads(cell, loads_placed, ["N1", "N1"])
    _tie_end(cell, loads_placed, -1)
    load_diff = _diff(loads_placed)
    _li_drop(cell, loads_placed.terminals[1], load_diff[3], ptap[1])
    go_level = on_grid((load_diff[1] + load_diff[3]) / 2)
    _hline(cell, tech.MET1, BUS_X - WIRE / 2, loads_placed.terminals[0][2], go_level)

    # GO and N1 escapes on li1 under the TAIL vertical
    load_pad = loads_placed.gates[0]
    n1_level = on_grid((load_pad[1] + load_pad[3]) / 2)
    _hline(cell, tech.LI, x_go, BUS_X, go_level, LI_WIRE)
    _mcon(cell, x_go, go_level)
    _mcon(cell, BUS_X, go_level)
    _vline(cell, tech.LI, x_injector, drop, go_level, LI_WIRE)
    _hline(cell, tech.LI, x_n1, load_pad[0] + 0.2, n1_level, LI_WIRE)
    _mcon(cell, x_n1, n1_level)

    # Second stage XM5, gates on GO, PG in the middle strip
    second_placed = place(cell, second, (column_x,
                                         load_pad[1] - 0.42 - _pads(second)[3]))
    _merge_pads(cell, second_placed, ["GO", "GO"])
    go_pads = second_placed.gates
    box(cell, tech.MET1, (BUS_X - WIRE / 2, go_pads[0][1], go_pads[0][2], go_pads[0][3]))
    second_diff = _diff(second_placed)
    pg_level = second_diff[1] - TRACK_CLEARANCE
    _tracks(cell, second_placed, ["VSS", "PG", "VSS"], {"PG": pg_level}, -1)
    pg_x = second_placed.terminals[1]
    _hline(cell, tech.MET1, pg_x[0], CROSS_X[0] + PAD / 2, pg_level, PAD)
    _east_port(cell, None, pg_level, "PG")
    east_strip = second_placed.terminals[2]
    _hline(cell, tech.MET1, east_strip[0], VSS_X, on_grid((second_diff[1] + second_diff[3]) / 2))

    # Substrate tap under the second stage
    ptap2_top = on_grid(pg_level - PAD / 2 - 0.15)
    ptap2 = (RIGHT_X, ptap2_top - 0.41, VSS_X + WIRE / 2, ptap2_top)
    tap(cell, ptap2, tech.PSDM)
    _li_drop(cell, second_placed.terminals[0], second_diff[1], ptap2[3])

    # Lead-zero resistor, GO at the top and CC at the bottom, both heads west
    first_y = on_grid(ptap2[1] - tech.SDM_ENC_DIFF - tech.SDM_SPACE - 0.3)
    heads = _resistor(cell, column_x, first_y)
    go_head = heads[0][0]
    _vline(cell, tech.MET1, BUS_X, go_level, (go_head[1] + go_head[3]) / 2)
    box(cell, tech.MET1, (BUS_X - WIRE / 2, go_head[1], go_head[0] + 0.5, go_head[3]))
    cc_head = heads[-1][0]
    cc_level = on_grid(cc_head[1] - 1.0)
    box(cell, tech.MET1, (cc_head[0], cc_level - WIRE / 2, cc_head[0] + WIRE, cc_head[3]))
    _hline(cell, tech.MET1, cc_head[0], CROSS_X[0] + PAD / 2, cc_level)
    _east_port(cell, None, cc_level, "CC")

    # Tail floor, five rows in series from TAIL (top row, east) to VDD (bottom row, west)
    floor_pad = _pads(floor)
    first_floor = on_grid(l_tail - PAD / 2 - tech.MET1_SPACE - floor_pad[3])
    rows = [place(cell, floor, (0, on_grid(first_floor - 1.9 * k))) for k in range(5)]
    for k, row in enumerate(rows):
        west, east_strip = row.terminals
        level = on_grid((west[1] + west[3]) / 2)
        if k == 0:
            _hline(cell, tech.MET1, east_strip[0], floor_jog + WIRE / 2, level)
            _vline(cell, tech.MET1, floor_jog, level - WIRE / 2, l_tail)
        if k == 4:
            _hline(cell, tech.MET1, VDD_X - WIRE / 2, west[2], level)
        if k < 4:
            below = rows[k + 1].terminals
            side = 0 if k % 2 == 0 else 1
            x = -floor_jog if side == 0 else floor_jog
            lower = on_grid((below[side][1] + below[side][3]) / 2)
            _hline(cell, tech.MET1, min(x - WIRE / 2, row.terminals[side][0]),
                   max(x + WIRE / 2, row.terminals[side][2]), level)
            _hline(cell, tech.MET1, min(x - WIRE / 2, below[side][0]),
                   max(x + WIRE / 2, below[side][2]), lower)
            _vline(cell, tech.MET1, x, lower - WIRE / 2, level + WIRE / 2)

    # Bottom n-tap, n-well and substrate rail, with the floor's gates down to the rail
    floor_bottom = _diff(rows[-1])[1]
    ntap_top = on_grid(floor_bottom - 3 * tech.SDM_ENC_DIFF)
    ntap = (-10.5, ntap_top - 0.41, -1.0, ntap_top)
    tap(cell, ntap, tech.NSDM)
    _hline(cell, tech.MET1, VDD_X - WIRE / 2, ntap[0] + 0.2, (ntap[1] + ntap[3]) / 2)
    nwell_bottom = ntap[1] - tech.NWELL_ENC_NTAP
    box(cell, tech.NWELL, (-10.68, nwell_bottom, 10.47, TOP_EDGE))
    rail_top = on_grid(nwell_bottom - tech.PTAP_SPACE_NWELL)
    bottom = (WEST_EDGE + 0.2, rail_top - 0.41, EAST_EDGE - 0.2, rail_top)
    tap(cell, bottom, tech.PSDM)
    bottom_edge = on_grid(bottom[1] - 0.17)
    box(cell, tech.MET1, (WEST_EDGE, bottom_edge, EAST_EDGE, rail_top))
    label(cell, tech.MET1, "VSS", WEST_EDGE + 0.3, (bottom_edge + rail_top) / 2)
    _vline(cell, tech.MET1, 0.0, rail_top - 0.1, rows[0].gates[0][3], 0.3)
    _vline(cell, tech.MET1, VSS_X, rail_top - 0.1, hold_level + WIRE / 2)

    # VDD down the west side, on li1 under the channel's ports
    channel = _channel_span(row1, row2)
    upper = on_grid(channel[1] + 0.3)
    lower = on_grid(channel[0] - 0.3)
    _vline(cell, tech.MET1, VDD_X, upper, rail[1] + 0.05)
    _vline(cell, tech.MET1, VDD_X, ntap[1], lower)
    _vline(cell, tech.LI, VDD_X, lower, upper, LI_WIRE)
    _mcon(cell, VDD_X, upper)
    _mcon(cell, VDD_X, lower)
    return cell


# Geometry of a device


def _rel(device: Mosfet, layer: tech.Layer) -> Box:
    return device.layer_extent(layer)


def _pads(device: Mosfet) -> Box:
    """Hull of the gate pads in device coordinates."""
    return hull(device.gates)


def _diff(placed: Placed) -> Box:
    return placed.layer_extent(tech.DIFF)


def _centre(corners: Box) -> float:
    return on_grid((corners[0] + corners[2]) / 2)


# Wires


def _hline(cell: gdstk.Cell, layer: tech.Layer, x0: float, x1: float, y: float,
           width: float = WIRE) -> None:
    box(cell, layer, (min(x0, x1), y - width / 2, max(x0, x1), y + width / 2))


def _vline(cell: gdstk.Cell, layer: tech.Layer, x: float, y0: float, y1: float,
           width: float = WIRE) -> None:
    box(cell, layer, (x - width / 2, min(y0, y1), x + width / 2, max(y0, y1)))


def _mcon(cell: gdstk.Cell, x: float, y: float) -> None:
    """One li1-to-met1 contact centred on (x, y)."""
    half = tech.MCON_W / 2
    box(cell, tech.MCON, (x - half, y - half, x + half, y + half))
    box(cell, tech.LI, (x - half, y - half, x + half, y + half))
    box(cell, tech.MET1, (x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2))


def _tracks(cell: gdstk.Cell, placed: Placed, nets: list[str], tracks: dict[str, float],
            toward: int) -> None:
    """Run each strip on li1 from the diffusion edge to its net's track and contact it there."""
    diff = _diff(placed)
    edge = diff[3] if toward > 0 else diff[1]
    for strip, net in zip(placed.terminals, nets):
        if net not in tracks:
            continue
        x = _centre(strip)
        y = tracks[net]
        _vline(cell, tech.LI, x, edge - toward * 0.05, y + toward * tech.MCON_W / 2, LI_WIRE)
        _mcon(cell, x, y)


def _bars(cell: gdstk.Cell, rows: list[tuple[Placed, list[str]]], net: str, y: float,
          extra: tuple[float, ...] = ()) -> None:
    """A met1 track through the contacts of `net`, stretched to each x in `extra`."""
    xs = [_centre(strip) for placed, nets in rows
          for strip, name in zip(placed.terminals, nets) if name == net]
    xs += list(extra)
    box(cell, tech.MET1, (min(xs) - PAD / 2, y - PAD / 2, max(xs) + PAD / 2, y + PAD / 2))


def _li_drop(cell: gdstk.Cell, strip: Box, edge: float, target: float) -> None:
    """Carry a strip on li1 into a tap's li1 across the gap between them."""
    _vline(cell, tech.LI, _centre(strip), edge, target, LI_WIRE)


def _merge_pads(cell: gdstk.Cell, placed: Placed, nets: list[str]) -> None:
    """Join neighbouring gate pads of one net in met1."""
    pads = placed.gates
    for k in range(len(pads) - 1):
        if nets[k] == nets[k + 1]:
            a, b = pads[k], pads[k + 1]
            box(cell, tech.MET1, (a[0], a[1], b[2], b[3]))


def _pads_of(placed: Placed, nets: list[str], net: str) -> Box:
    return hull([pad for pad, name in zip(placed.gates, nets) if name == net])


def _tie_end(cell: gdstk.Cell, placed: Placed, end: int) -> None:
    """Join an end strip to the gate pad next to it, for a diode or a dummy."""
    strip = placed.terminals[end]
    pad = placed.gates[end]
    if end == 0:
        x0, x1 = strip[0], max(strip[2], pad[0] + 0.05)
    else:
        x0, x1 = min(strip[0], pad[2] - 0.05), strip[2]
    if pad[1] > strip[3]:
        box(cell, tech.MET1, (x0, strip[3] - 0.05, x1, pad[3]))
    else:
        box(cell, tech.MET1, (x0, pad[1], x1, strip[1] + 0.05))


def _east_port(cell: gdstk.Cell, strip: Box | None, y: float, name: str,
               layer: tech.Layer = tech.MET1) -> None:
    """Take a net under the VSS vertical on li1 to the east edge.

    From a strip at the east end of a device, the li1 leaves the strip's own li1, since a
    contact beside the strip's contacts would break ct.2.
    """
    if strip is not None and layer == tech.LI:
        _hline(cell, tech.LI, _centre(strip), CROSS_X[1], y, LI_WIRE)
    else:
        if strip is not None:
            _hline(cell, tech.MET1, strip[0], CROSS_X[0] + PAD / 2, y)
        _hline(cell, tech.LI, CROSS_X[0], CROSS_X[1], y, LI_WIRE)
        _mcon(cell, CROSS_X[0], y)
    _mcon(cell, CROSS_X[1], y)
    _hline(cell, tech.MET1, CROSS_X[1] - PAD / 2, EAST_EDGE, y)
    label(cell, tech.MET1, name, EAST_EDGE - 0.1, y)


# Input channel


def _li_pad(pad: Box) -> Box:
    return (pad[0] - LI_PAD_OVERHANG, pad[1] + LI_PAD_INSET, pad[2] + LI_PAD_OVERHANG,
            pad[3] - LI_PAD_INSET)


def _channel_span(row1: Placed, row2: Placed) -> tuple[float, float]:
    return (max(g[3] for g in row2.gates), min(g[1] for g in row1.gates))


def _channel(cell: gdstk.Cell, row1: Placed, nets1: _Nets, row2: Placed, nets2: _Nets) -> None:
    """INA on a met1 track under the first row, INB on a li1 track over the second."""
    bottom, top = _channel_span(row1, row2)
    ina_y = on_grid(top - tech.MET1_SPACE - 0.13)
    inb_y = on_grid(bottom - LI_PAD_INSET + tech.LI_SPACE + LI_WIRE / 2)
    exit_x = on_grid(_diff(row1)[0] - 0.9)

    a_pads = _runs(row1, nets1, "INA") + _runs(row2, nets2, "INA")
    b_pads = _runs(row1, nets1, "INB") + _runs(row2, nets2, "INB")

    # INA in met1
    east = max(pad[2] for pad, _ in a_pads)
    box(cell, tech.MET1, (WEST_EDGE, ina_y - 0.13, east, ina_y + 0.13))
    for pad, row in a_pads:
        if row is row1:
            box(cell, tech.MET1, (pad[0], ina_y, pad[2], pad[3]))
        else:
            box(cell, tech.MET1, (pad[0], pad[1], pad[2], ina_y))
    label(cell, tech.MET1, "INA", WEST_EDGE + 0.1, ina_y)

    # INB in li1, up to met1 west of the rows
    east = max(_li_pad(pad)[2] for pad, _ in b_pads)
    box(cell, tech.LI, (exit_x - LI_WIRE / 2, inb_y - LI_WIRE / 2, east, inb_y + LI_WIRE / 2))
    for pad, row in b_pads:
        li = _li_pad(pad)
        if row is row1:
            box(cell, tech.LI, (li[0], inb_y, li[2], li[3]))
        else:
            box(cell, tech.LI, (li[0], li[1], li[2], inb_y))
    _mcon(cell, exit_x, inb_y)
    _hline(cell, tech.MET1, WEST_EDGE, exit_x, inb_y)
    label(cell, tech.MET1, "INB", WEST_EDGE + 0.1, inb_y)


def _runs(row: Placed, nets: _Nets, net: str) -> list[tuple[Box, Placed]]:
    """Hulls of each run of neighbouring gate pads on `net`."""
    runs: list[tuple[Box, Placed]] = []
    previous = None
    for pad, name in zip(row.gates, nets.gates):
        if name == net and previous == net:
            hull = runs[-1][0]
            runs[-1] = ((hull[0], min(hull[1], pad[1]), pad[2], max(hull[3], pad[3])), row)
        elif name == net:
            runs.append((pad, row))
        previous = name
    return runs


# Lead-zero resistor


def _resistor(cell: gdstk.Cell, x: float, first_y: float) -> list[tuple[Box, Box]]:
    """RZ_SEGMENTS horizontal segments in series, west heads first; returns (west, east) heads."""
    length = on_grid(RZ_LENGTH / RZ_SEGMENTS)
    segment = _segment(length)
    (x0, y0), (x1, y1) = segment.bounding_box()
    pads = sorted(outline(p) for p in segment.get_polygons(layer=tech.MET1.layer,
                                                          datatype=tech.MET1.datatype))
    heads = []
    for k in range(RZ_SEGMENTS):
        y = on_grid(first_y - k * RESISTOR_PITCH)
        cell.add(gdstk.Reference(segment, (x, y), rotation=math.pi / 2))
        turned = sorted((on_grid(-p[3] + x), on_grid(p[0] + y), on_grid(-p[1] + x),
                         on_grid(p[2] + y)) for p in pads)
        heads.append((turned[0], turned[1]))

    # Cover the segments with one implant, since Magic draws each its own (psd.2)
    implant = [outline(p) for p in segment.get_polygons(layer=tech.PSDM.layer,
                                                       datatype=tech.PSDM.datatype)][0]
    last = on_grid(first_y - (RZ_SEGMENTS - 1) * RESISTOR_PITCH)
    box(cell, tech.PSDM, (x - implant[3], last + implant[0], x - implant[1], first_y + implant[2]))

    # Join the heads in turn, east then west
    for k in range(RZ_SEGMENTS - 1):
        side = 1 if k % 2 == 0 else 0
        a, b = heads[k][side], heads[k + 1][side]
        if side == 1:
            box(cell, tech.MET1, (a[2] - 0.6, b[1], a[2], a[3]))
        else:
            box(cell, tech.MET1, (a[0], b[1], a[0] + 0.6, a[3]))
    return heads


@functools.lru_cache(maxsize=None)
def _segment(length: float) -> gdstk.Cell:
    library = magic.run("device", {"device": HIGH_PO, "parameters":
                                   f"w {RZ_WIDTH:.2f} l {length:.2f} m 1 nx 1 guard 0"})
    drawn = [c for c in library.cells if c.name.startswith(HIGH_PO)]
    if len(drawn) != 1:
        raise magic.MagicError(f"Magic wrote {[c.name for c in library.cells]}, not one {HIGH_PO}")
    segment = drawn[0]
    segment.name = f"high_po_0p35_l{length:.2f}".replace(".", "p")
    markers = [outline(p) for p in segment.get_polygons(layer=tech.POLY_RES.layer,
                                                       datatype=tech.POLY_RES.datatype)]
    sizes = [(round(m[2] - m[0], 3), round(m[3] - m[1], 3)) for m in markers]
    if sizes != [(RZ_WIDTH, round(length, 3))]:
        raise magic.MagicError(f"Magic drew body markers {sizes} for a {RZ_WIDTH} x {length} "
                               "um segment")
    return segment

