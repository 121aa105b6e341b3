"""Front-end top cell."""
from __future__ import annotations

import math
from dataclasses import dataclass

import gdstk

from . import tech
from .geometry import Box, box, label, outline, transform, via
from .primitives.amplifier import bias_amp
from .primitives.heater import ZONE, heater
from .primitives.mim import mim_array
from .primitives.mirror import pfet_mirror
from .primitives.pnp import bias_pnp, pnp_array
from .primitives.resistor import rb_segments
from .primitives.switch import dem_switch
from .tech import Layer, on_grid

# Floorplan in the heater's coordinates. The heated zone is the box ZONE, and the heater's
# metal-2 band surrounds it.
ZONE_WEST, ZONE_SOUTH, ZONE_EAST, ZONE_NORTH = ZONE
ARRAY_AT = (-6.7, 0.0)          # PNP array and the Rb segments around it
BIAS_PNP_AT = (13.6, 0.0)
AMP_AT = (-49.6, -47.0)         # turned upside down, inputs west, loop ports east
MIRROR_AT = (-17.5, -36.52)     # drains north
ROW_AT = (-9.6, -25.43)         # six switch tiles turned upside down, U south, D north
MIM_AT = (25.35, -48.0)         # metal 3 and 4 over the band

# Runs in the zone's south strip: VSS from the op-amp, and the Rb ring's south side
VSS_LEVEL = -17.6
ARRAY_RING_SOUTH = 12.815

# Switch tiles west to east, by the unit that each steers
ROW_UNITS = (0, 2, 4, 5, 3, 1)

METAL_WIRE = {tech.LI.name: 0.17, tech.MET1.name: 0.23, tech.MET2.name: 0.3,
              tech.MET3.name: 0.4, tech.MET4.name: 0.4}
EDGE_REACH = METAL_WIRE[tech.MET1.name] / 2   # end point of a run that stops at the lower edge


@dataclass(frozen=True)
class Instance:
    """A placed cell whose port labels can be read back where they landed."""

    cell: gdstk.Cell
    origin: tuple[float, float]
    rotation: int = 0
    x_reflection: bool = False

    def pin(self, name: str) -> Box:
        """The metal shape under the port's label, in the parent's coordinates."""
        for text in self.cell.labels:
            if text.text != name:
                continue
            layer = next(metal for metal, marker in tech.LABEL_OF.items()
                         if marker.pair == (text.layer, text.texttype))
            for polygon in self.cell.get_polygons(layer=layer.layer, datatype=layer.datatype,
                                                  depth=0):
                if polygon.contain(text.origin):
                    return transform(outline(polygon), self.origin, self.rotation,
                                     self.x_reflection)
        raise KeyError(f"{self.cell.name} has no port {name} on metal")

    def point(self, name: str) -> tuple[float, float]:
        """Where the port's label landed, a point on its metal however large the shape."""
        for text in self.cell.labels:
            if text.text == name:
                x, y = text.origin
                corners = transform((x, y, x, y), self.origin, self.rotation, self.x_reflection)
                return corners[0], corners[1]
        raise KeyError(f"{self.cell.name} has no port {name}")


def place(top: gdstk.Cell, cell: gdstk.Cell, origin: tuple[float, float], rotation: int = 0,
          x_reflection: bool = False) -> Instance:
    origin = (on_grid(origin[0]), on_grid(origin[1]))
    top.add(gdstk.Reference(cell, origin, rotation=rotation * math.pi / 2,
                            x_reflection=x_reflection))
    return Instance(cell, origin, rotation, x_reflection)


def centre(corners: Box) -> tuple[float, float]:
    return ((corners[0] + corners[2]) / 2, (corners[1] + corners[3]) / 2)


def wire(top: gdstk.Cell, layer: Layer, points: list[tuple[float, float]],
         width: float | None = None) -> None:
    """A rectilinear run through `points`, each leg a box that covers its corners."""
    half = (width or METAL_WIRE[layer.name]) / 2
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 != x1 and y0 != y1:
            raise ValueError(f"{layer.name} leg from {(x0, y0)} to {(x1, y1)} is not straight")
        box(top, layer, (min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half,
                         max(y0, y1) + half))


def stack(top: gdstk.Cell, lower: Layer, upper: Layer, x: float, y: float) -> None:
    """A via stack centred on one point."""
    via(top, lower, upper, (x - 0.01, y - 0.01, x + 0.01, y + 0.01))


def jumper(top: gdstk.Cell, start: tuple[float, float], end: tuple[float, float]) -> None:
    """A straight li1 run between two met1 ends, under whatever met1 crosses it."""
    stack(top, tech.LI, tech.MET1, *start)
    stack(top, tech.LI, tech.MET1, *end)
    wire(top, tech.LI, [start, end])


def frontend() -> gdstk.Cell:
    """The whole front end: heater, heated zone, and the circuits under the heater's band."""
    top = gdstk.Cell("frontend")

    # Place the heater and the heated zone
    heat = place(top, heater(), (0.0, 0.0))
    array = place(top, pnp_array(), ARRAY_AT)
    rb = place(top, rb_segments(), ARRAY_AT)
    pair = place(top, bias_pnp(), BIAS_PNP_AT)

    # Place the circuits under the band
    amp = place(top, bias_amp(), AMP_AT, x_reflection=True)
    mirror = place(top, pfet_mirror(), MIRROR_AT)
    tile = dem_switch()
    (tile_x0, _), (tile_x1, _) = tile.bounding_box()
    pitch = on_grid(tile_x1 - tile_x0)
    tiles = {unit: place(top, tile, (ROW_AT[0] + k * pitch, ROW_AT[1]), x_reflection=True)
             for k, unit in enumerate(ROW_UNITS)}
    mim = place(top, mim_array(), MIM_AT)

    _route_units(top, mirror, tiles)
    _route_loop_ports(top, amp, mirror)
    _route_controls(top, tiles)
    _route_emitters(top, array, tiles)
    _route_bias_core(top, amp, mirror, rb, pair)
    _route_compensation(top, amp, mim)
    _route_supplies(top, amp, mirror, tiles, array, rb)

    # Label the heater's ports in the top cell
    for port in ("H1", "H2"):
        label(top, tech.MET2, port, *heat.point(port))
    return top


def _route_units(top: gdstk.Cell, mirror: Instance, tiles: dict[int, Instance]) -> None:
    """Fan the six unit drains out to the switch pins; the westmost turns highest."""
    first = min(mirror.pin(f"U{unit}")[3] for unit in range(6))
    for k, unit in enumerate(ROW_UNITS):
        drain = mirror.pin(f"U{unit}")
        pin = tiles[unit].pin("U")
        x0, x1 = centre(drain)[0], centre(pin)[0]
        level = on_grid(pin[1] - 0.45 - k * 0.42)
        wire(top, tech.MET1, [(x0, first - 0.15), (x0, level), (x1, level), (x1, pin[1] + 0.15)])


def _route_loop_ports(top: gdstk.Cell, amp: Instance, mirror: Instance) -> None:
    """SENSE, BIAS and PG from the mirror's west end to the op-amp's east edge, nested."""
    edge = mirror.pin("SENSE")[3]
    for k, port in enumerate(("SENSE", "BIAS", "PG")):
        drain = mirror.pin(port)
        pin = amp.pin(port)
        level = on_grid(edge + 0.5 + k * 0.5)
        lane = on_grid(pin[2] + 1.5 - k * 0.6)
        x, y = centre(drain)[0], centre(pin)[1]
        wire(top, tech.MET1, [(x, edge - 0.15), (x, level), (lane, level), (lane, y),
                              (pin[2] - 0.15, y)])


def _route_controls(top: gdstk.Cell, tiles: dict[int, Instance]) -> None:
    """D0 to D5 north into the zone on met2, east out of it, and south to the lower edge."""
    bottom = -_heater_bottom()
    for k, unit in enumerate(ROW_UNITS):
        pin = tiles[unit].pin("D")
        x = centre(pin)[0]
        riser = on_grid(ZONE_SOUTH + 0.6)
        level = on_grid(riser + 0.5 + (5 - k) * 0.5)
        exit_x = on_grid(ZONE_EAST - 0.9)
        lane = on_grid(ZONE_EAST + 2.0 + (5 - k) * 0.6)
        wire(top, tech.MET1, [(x, pin[1] + 0.1), (x, riser)])
        stack(top, tech.MET1, tech.MET2, x, riser)
        wire(top, tech.MET2, [(x, riser), (x, level), (exit_x, level)])
        stack(top, tech.MET1, tech.MET2, exit_x, level)
        wire(top, tech.MET1, [(exit_x, level), (lane, level), (lane, bottom + EDGE_REACH)])
        label(top, tech.MET1, f"D{unit}", lane, bottom + 0.2)


def _route_emitters(top: gdstk.Cell, array: Instance, tiles: dict[int, Instance]) -> None:
    """The switch row's EA and EB buses to the array's emitter straps, and B to VSS."""
    east = max(tile.pin("EA")[2] for tile in tiles.values())
    ea_bus, eb_bus = tiles[ROW_UNITS[-1]].pin("EA"), tiles[ROW_UNITS[-1]].pin("EB")
    ea_strap, eb_strap = array.pin("EA"), array.pin("EB")

    # Turn the northern bus north first, so that the two risers do not cross
    north, south = on_grid(east + 0.7), on_grid(east + 1.4)
    eb_x, ea_x = (north, south) if eb_bus[1] > ea_bus[1] else (south, north)

    # Run EB up in met1, then west and north in met3 to its strap
    eb_y = -14.6
    wire(top, tech.MET1, [(east - 0.2, centre(eb_bus)[1]), (eb_x, centre(eb_bus)[1]),
                          (eb_x, eb_y)])
    stack(top, tech.MET1, tech.MET3, eb_x, eb_y)
    strap_x = centre(eb_strap)[0]
    wire(top, tech.MET3, [(eb_x, eb_y), (strap_x, eb_y), (strap_x, eb_strap[1] + 0.2)])
    label(top, tech.MET3, "EB", strap_x, eb_strap[1] + 0.1)

    # Run EA up in met1, then north and west in met2 to its strap
    ea_y = -16.0
    wire(top, tech.MET1, [(east - 0.2, centre(ea_bus)[1]), (ea_x, centre(ea_bus)[1]),
                          (ea_x, ea_y)])
    stack(top, tech.MET1, tech.MET2, ea_x, ea_y)
    strap_y = centre(ea_strap)[1]
    wire(top, tech.MET2, [(ea_x, ea_y), (ea_x, strap_y), (ea_strap[2] - 0.2, strap_y)])
    label(top, tech.MET2, "EA", ea_strap[2] - 0.1, strap_y)

    # Tie the bases to the guard ring over met4, clear of both straps
    bx, by = array.point("B")
    rx = array.point("VSS")[0]
    stack(top, tech.MET1, tech.MET4, bx, by)
    stack(top, tech.MET1, tech.MET4, rx, by)
    wire(top, tech.MET4, [(rx, by), (bx, by)])


def _route_bias_core(top: gdstk.Cell, amp: Instance, mirror: Instance, rb: Instance,
                     pair: Instance) -> None:
    """E1 to INA and LA over met4, RT to INB and LB over met3, E8 to RB over met2."""
    west = amp.pin("INA")[0]
    zone_west = on_grid(ZONE_WEST + 0.7)

    # Run INA and INB up the op-amp's west side into the zone
    ina_y, inb_y = -14.0, -17.0
    for port, lane, level in (("INA", west - 1.25, ina_y), ("INB", west - 0.65, inb_y)):
        pin = amp.pin(port)
        y = centre(pin)[1]
        wire(top, tech.MET1, [(pin[0] + 0.15, y), (lane, y), (lane, level),
                              (zone_west if port == "INA" else -18.05, level)])

    # Carry E1 from the pair's strap over met4 to INA and to LA
    e1 = pair.pin("E1")
    e1_x, e1_y = on_grid(e1[0] + 2.0), centre(e1)[1]
    stack(top, tech.MET2, tech.MET4, e1_x, e1_y)
    la = mirror.pin("LA")
    la_x = centre(la)[0]
    la_top = on_grid(ZONE_SOUTH + 0.8)
    wire(top, tech.MET4, [(e1_x, e1_y), (e1_x, ina_y), (zone_west, ina_y)])
    stack(top, tech.MET1, tech.MET4, zone_west, ina_y)
    wire(top, tech.MET4, [(la_x, ina_y), (la_x, la_top)])
    stack(top, tech.MET1, tech.MET4, la_x, la_top)

    # Take LA north past the loop ports, under the PG run in li1
    crossing = mirror.pin("SENSE")[3] + 0.5 + 2 * 0.5
    wire(top, tech.MET1, [(la_x, la[3] - 0.15), (la_x, crossing - 0.5)])
    jumper(top, (la_x, crossing - 0.5), (la_x, crossing + 0.5))
    wire(top, tech.MET1, [(la_x, crossing + 0.5), (la_x, la_top)])

    # Carry RT from its pad over met3 to INB and to LB
    rt = rb.pin("RT")
    rt_x, rt_y = centre(rt)
    lb = mirror.pin("LB")
    lb_x = on_grid(mirror.pin("LB")[2] + 4.5)
    rt_level = -15.5
    stack(top, tech.MET1, tech.MET3, rt_x, rt_y)
    wire(top, tech.MET3, [(rt_x, rt_y), (rt_x, inb_y)])
    stack(top, tech.MET1, tech.MET3, rt_x, inb_y)
    wire(top, tech.MET3, [(rt_x, rt_level), (lb_x, rt_level)])
    stack(top, tech.MET1, tech.MET3, lb_x, rt_level)
    low = on_grid(lb[3] + 0.35)
    wire(top, tech.MET1, [(centre(lb)[0], lb[3] - 0.15), (centre(lb)[0], low), (lb_x, low),
                          (lb_x, rt_level)])

    # Carry E8 from the pair's loop north around the array to RB over met2
    e8_x, e8_y = pair.point("E8")
    rb_pad = rb.pin("RB")
    north = on_grid(ZONE_NORTH - 2.5)
    lane = on_grid(ZONE_WEST + 1.0)
    rb_x, rb_y = centre(rb_pad)
    stack(top, tech.MET1, tech.MET2, e8_x, e8_y)
    stack(top, tech.MET1, tech.MET2, rb_x, rb_y)
    wire(top, tech.MET2, [(e8_x, e8_y), (e8_x, north), (lane, north), (lane, rb_y), (rb_x, rb_y)])


def _route_compensation(top: gdstk.Cell, amp: Instance, mim: Instance) -> None:
    """CC to the capacitor's top plate over met4, its bottom plate to VSS over met3."""
    cc = amp.pin("CC")
    cc_x, cc_y = on_grid(-13.2), -19.4
    y = centre(cc)[1]
    wire(top, tech.MET1, [(cc[2] - 0.15, y), (cc_x, y), (cc_x, cc_y)])
    stack(top, tech.MET1, tech.MET4, cc_x, cc_y)
    plate_x, plate_y = mim.point("TOP")
    wire(top, tech.MET4, [(plate_x, plate_y), (cc_x, plate_y), (cc_x, cc_y)])

    bottom_x, bottom_y = mim.point("BOT")
    bot_x = on_grid(-16.0)
    wire(top, tech.MET3, [(bottom_x, bottom_y), (bot_x, bottom_y), (bot_x, VSS_LEVEL)])
    stack(top, tech.MET1, tech.MET3, bot_x, VSS_LEVEL)



def _route_supplies(top: gdstk.Cell, amp: Instance, mirror: Instance,
                    tiles: dict[int, Instance], array: Instance, rb: Instance) -> None:
    """VDD and VSS from the switch row east to the lower edge; the op-amp and mirror join."""
    bottom = -_heater_bottom()
    last = tiles[ROW_UNITS[-1]]
    first = tiles[ROW_UNITS[0]]
    east = last.pin("VDD")[2]
    crossing_end = on_grid(mirror.pin("LB")[2] + 5.0)

    # Take VDD and VSS east under EB, EA and LB in li1, then south to the ports
    for port, lane in (("VDD", crossing_end + 0.6), ("VSS", crossing_end + 1.4)):
        rail = last.pin(port)
        y = centre(rail)[1]
        start = on_grid(east + 0.15)
        box(top, tech.MET1, (rail[2] - 0.2, rail[1], start + 0.145, rail[3]))
        jumper(top, (start, y), (crossing_end, y))
        wire(top, tech.MET1, [(crossing_end, y), (lane, y), (lane, bottom + EDGE_REACH)])
        label(top, tech.MET1, port, lane, bottom + 0.2)

    # Join the mirror's and the op-amp's VDD rails to the VDD lane
    vdd_lane = crossing_end + 0.6
    rail = mirror.pin("VDD")
    y = centre(rail)[1]
    wire(top, tech.MET1, [(rail[2] - 0.2, y), (vdd_lane, y)])
    amp_rail = amp.pin("VDD")
    under = on_grid(amp_rail[1] - 0.6)
    drop = on_grid(amp_rail[2] - 1.0)
    wire(top, tech.MET1, [(drop, centre(amp_rail)[1]), (drop, under), (rail[0] + 0.3, under),
                          (rail[0] + 0.3, y)])

    # Join the op-amp's VSS rail and the row's VSS to the Rb ring over the zone
    amp_vss = amp.pin("VSS")
    row_vss = first.pin("VSS")
    stub = on_grid(row_vss[0] - 0.4)
    wire(top, tech.MET1, [(row_vss[0] + 0.2, centre(row_vss)[1]), (stub, centre(row_vss)[1]),
                          (stub, VSS_LEVEL)])
    wire(top, tech.MET1, [(amp_vss[2] - 0.2, centre(amp_vss)[1]),
                          (on_grid(ZONE_WEST - 0.2), centre(amp_vss)[1]),
                          (on_grid(ZONE_WEST - 0.2), VSS_LEVEL), (stub, VSS_LEVEL)])
    wire(top, tech.MET1, [(stub, VSS_LEVEL), (stub, -ARRAY_RING_SOUTH)])
    stack(top, tech.LI, tech.MET1, stub, -ARRAY_RING_SOUTH)



def _heater_bottom() -> float:
    (_, y0), _ = heater().bounding_box()
    return on_grid(-y0)
