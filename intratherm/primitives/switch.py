"""DEM steering switch tile."""
from __future__ import annotations

import gdstk

from .. import tech
from ..geometry import Box, box, hull, label, tap, via
from ..tech import on_grid
from .mosfet import Placed, check, mosfet, place

WIDTH = 2.0
LENGTH = 0.35
INVERTER_WIDTH = 0.42
INVERTER_LENGTH = 0.15

BUS_HEIGHT = tech.MCON_W + 2 * tech.MET1_ENC_MCON
TAP_HEIGHT = tech.LICON_W + 2 * tech.TAP_ENC_LICON


def dem_switch(width: float = WIDTH, length: float = LENGTH) -> gdstk.Cell:
    """One DEM steering tile: a local inverter and a pfet_01v8_lvt pair sending U to EA or EB.

    Tiles abut east to west at the cell's width and join their VDD, VSS, EA and EB lines.
    U reaches the north edge and D the south edge in met1, and every crossing of a
    horizontal line is taken in li1.
    """
    check("pfet_lvt", width, length)
    switch = mosfet("pfet_lvt", width, length, north=False, south=True)
    pullup = mosfet("pfet", INVERTER_WIDTH, INVERTER_LENGTH)
    pulldown = mosfet("nfet", INVERTER_WIDTH, INVERTER_LENGTH, north=False, south=True)
    top = gdstk.Cell("dem_switch")

    # Place the steering pair mirror-image, U strips facing across one diffusion space
    diffusion = switch.layer_extent(tech.DIFF)
    west = tech.NWELL_ENC_PDIFF - diffusion[0]
    east = west + 2 * diffusion[2] + tech.DIFFTAP_SPACE
    pitch = on_grid(east - diffusion[0] + tech.NWELL_ENC_PDIFF)
    centre = on_grid(pitch / 2)
    steer_a = place(top, switch, (west, 0.0))
    steer_b = place(top, switch, (east, 0.0), rotation=2, x_reflection=True)
    drain_a, source_a = steer_a.terminals
    source_b, drain_b = sorted(steer_b.terminals)
    (gate_a,), (gate_b,) = steer_a.gates, steer_b.gates

    # Place the inverter's pfet with its gate contact level with the pair's, clear of licon.9
    contact_bottom = min(c[1] for c in steer_a.gate_contacts)
    y = contact_bottom - tech.POLY_LICON_PDIFF_SPACE - pullup.layer_extent(tech.DIFF)[3]
    inverter_p = place(top, pullup, (centre, y))
    inverter_p_diffusion = inverter_p.layer_extent(tech.DIFF)
    output_p, supply_p = inverter_p.terminals
    (gate_p,) = inverter_p.gates

    # Cover the three gate contacts with one NPC, since they sit closer than npc.2
    npc = [unit.layer_extent(tech.NPC) for unit in (steer_a, steer_b, inverter_p)]
    box(top, tech.NPC, hull(npc))

    # Cover the pair with one p+ implant running to both edges
    implant = hull([steer_a.layer_extent(tech.PSDM), steer_b.layer_extent(tech.PSDM)])
    box(top, tech.PSDM, (0.0, implant[1], pitch, implant[3]))

    # Join the U strips in li1 and met1
    li_a, li_b = _li_under(steer_a, source_a), _li_under(steer_b, source_b)
    box(top, tech.LI, (li_a[0], li_a[1], li_b[2], li_a[3]))
    box(top, tech.MET1, (source_a[0], source_a[1], source_b[2], source_a[3]))

    # Draw EB and then EA north of the pair
    eb_bottom = on_grid(drain_b[3] + tech.MET1_SPACE)
    ea_bottom = on_grid(eb_bottom + BUS_HEIGHT + tech.MET1_SPACE)
    eb_bus = (0.0, eb_bottom, pitch, on_grid(eb_bottom + BUS_HEIGHT))
    ea_bus = (0.0, ea_bottom, pitch, on_grid(ea_bottom + BUS_HEIGHT))
    for name, bus in (("EB", eb_bus), ("EA", ea_bus)):
        box(top, tech.MET1, bus)
        label(top, tech.MET1, name, pitch / 2, (bus[1] + bus[3]) / 2)

    # Run EB up in met1, EA up in li1 under the EB bus
    box(top, tech.MET1, (drain_b[0], drain_b[3] - tech.MET1_W, drain_b[2], eb_bus[3]))
    li_drain = _li_under(steer_a, drain_a)
    box(top, tech.LI, (li_drain[0], li_drain[3] - tech.LI_W, li_drain[2], ea_bus[3]))
    via(top, tech.LI, tech.MET1, (li_drain[0], ea_bus[1], li_drain[2], ea_bus[3]))

    # Take U up in li1 under both buses to its pin at the north edge
    half = BUS_HEIGHT / 2
    pin_u = (centre - half, on_grid(ea_bus[3] + tech.MET1_SPACE), centre + half,
             on_grid(ea_bus[3] + tech.MET1_SPACE + BUS_HEIGHT))
    box(top, tech.LI, (pin_u[0], li_a[3] - tech.LI_W, pin_u[2], pin_u[3]))
    via(top, tech.LI, tech.MET1, pin_u)
    label(top, tech.MET1, "U", centre, (pin_u[1] + pin_u[3]) / 2)

    # Join the pfet's gate to XSB's and its drain to XSA's gate
    low, high = max(gate_p[1], gate_b[1]), min(gate_p[3], gate_b[3])
    if high - low < tech.MET1_W:
        raise ValueError(f"the inverter's gate pad {gate_p} does not line up with {gate_b}")
    box(top, tech.MET1, (gate_p[0], low, gate_b[2], high))
    box(top, tech.MET1, (gate_a[0], output_p[1], output_p[2], output_p[3]))
    box(top, tech.MET1, (gate_a[0], output_p[1], gate_a[2], gate_a[3]))

    # Draw the VDD rail over an n+ tap below the pfet
    rail_top = on_grid(min(inverter_p_diffusion[1] - tech.DIFFTAP_SPACE,
                           inverter_p.layer_extent(tech.PSDM)[1] - tech.SDM_ENC_DIFF))
    vdd = (0.0, rail_top - TAP_HEIGHT, pitch, rail_top)
    li_output = _li_under(inverter_p, output_p)
    tap_x = (tech.NWELL_ENC_NTAP, li_output[0] - tech.LI_SPACE)
    tap(top, (tap_x[0], vdd[1], tap_x[1], vdd[3]), tech.NSDM)
    box(top, tech.NSDM, (0.0, vdd[1] - tech.SDM_ENC_DIFF, pitch, vdd[3] + tech.SDM_ENC_DIFF))
    box(top, tech.MET1, vdd)
    label(top, tech.MET1, "VDD", pitch / 2, (vdd[1] + vdd[3]) / 2)
    box(top, tech.MET1, (supply_p[0], vdd[3] - tech.MET1_W, supply_p[2], supply_p[3]))

    # Draw one n-well over the pair, the pfet and the tap
    wells = [unit.layer_extent(tech.NWELL) for unit in (steer_a, steer_b, inverter_p)]
    well_bottom = on_grid(vdd[1] - tech.NWELL_ENC_NTAP)
    box(top, tech.NWELL, (0.0, well_bottom, pitch, hull(wells)[3]))

    # Draw the VSS rail over a p+ tap
    vss = (0.0, on_grid(well_bottom - tech.PTAP_SPACE_NWELL - TAP_HEIGHT), pitch,
           on_grid(well_bottom - tech.PTAP_SPACE_NWELL))
    tap(top, (tap_x[0], vss[1], tap_x[1], vss[3]), tech.PSDM)
    box(top, tech.PSDM, (0.0, vss[1] - tech.SDM_ENC_DIFF, pitch, vss[3] + tech.SDM_ENC_DIFF))
    box(top, tech.MET1, vss)
    label(top, tech.MET1, "VSS", pitch / 2, (vss[1] + vss[3]) / 2)

    # Place the nfet below the p+ tap, clear of the n-well
    ndiffusion = pulldown.layer_extent(tech.DIFF)
    diffusion_top = min(vss[1] - tech.DIFFTAP_SPACE, well_bottom - tech.NWELL_SPACE_NDIFF,
                        vss[1] - tech.SDM_ENC_DIFF - (pulldown.layer_extent(tech.NSDM)[3]
                                                      - ndiffusion[3]))
    inverter_n = place(top, pulldown, (centre, diffusion_top - ndiffusion[3]))
    output_n, supply_n = inverter_n.terminals
    (gate_n,) = inverter_n.gates
    box(top, tech.MET1, (supply_n[0], supply_n[1], supply_n[2], vss[1] + tech.MET1_W))

    # Join the inverter's drains in li1 under both rails
    li_output_n = _li_under(inverter_n, output_n)
    box(top, tech.LI, (max(li_output[0], li_output_n[0]), li_output_n[3] - tech.LI_W,
                       min(li_output[2], li_output_n[2]), li_output[1] + tech.LI_W))

    # Run D from the nfet's gate to the south edge in met1, and to XSB's gate in li1
    south = inverter_n.extent[1]
    box(top, tech.MET1, (gate_n[0], south, gate_n[2], gate_n[3]))
    label(top, tech.MET1, "D", (gate_n[0] + gate_n[2]) / 2, south + tech.MET1_W / 2)
    li_gate_n, li_gate_b = _li_under(inverter_n, gate_n), _li_under(steer_b, gate_b)
    column = (on_grid(east - tech.LI_W / 2), on_grid(east + tech.LI_W / 2))
    box(top, tech.LI, (li_gate_n[0], li_gate_n[1], column[1], li_gate_n[3]))
    box(top, tech.LI, (column[0], li_gate_n[1], column[1], li_gate_b[3]))
    return top


def _li_under(unit: Placed, pad: Box) -> Box:
    """The device's own li1 under one of its met1 pads, in the parent's coordinates."""
    for corners in unit.shapes(tech.LI):
        if corners[0] < pad[2] and pad[0] < corners[2] and corners[1] < pad[3] and pad[1] < corners[3]:
            return corners
    raise ValueError(f"no li1 under the pad {pad} of {unit.device.cell.name}")


