"""Substrate PNP array."""
from __future__ import annotations

from dataclasses import dataclass

import gdstk

from .. import tech
from ..geometry import Box, box, cut_array, grow, label, ring, ring_cuts, square
from ..tech import is_on_grid, on_grid

W0P68 = "sky130_fd_pr__pnp_05v5_W0p68L0p68"
W3P40 = "sky130_fd_pr__pnp_05v5_W3p40L3p40"

# Base ring width: one licon row with the tap enclosure of licon.7 on each side
BASE_TAP_W = tech.LICON_W + 2 * tech.TAP_ENC_LICON
EMITTER_STRAP_WIDTH = 1.0


@dataclass(frozen=True)
class UnitGeometry:
    """Half-sides (from the unit's centre) of each ring of a unit PNP."""

    emitter: float

    @property
    def emitter_half(self) -> float:
        return self.emitter / 2

    @property
    def base_inner(self) -> float:
        # difftap.3 also leaves room for the implant enclosure of emitter and base tap
        # (psd.5a, nsd.5a), which meet half-way.
        return self.emitter_half + tech.DIFFTAP_SPACE

    @property
    def base_outer(self) -> float:
        return self.base_inner + BASE_TAP_W

    @property
    def implant_split(self) -> float:
        return on_grid((self.emitter_half + self.base_inner) / 2)

    @property
    def nwell_half(self) -> float:
        return self.base_outer + tech.NWELL_ENC_NTAP  # difftap.10

    @property
    def collector_inner(self) -> float:
        return self.nwell_half + tech.PTAP_SPACE_NWELL  # difftap.11

    @property
    def min_pitch(self) -> float:
        return 2 * self.nwell_half + tech.NWELL_SPACE  # nwell.2a between units


def unit_geometry(device: str) -> UnitGeometry:
    # Magic extracts a unit as the kit device of equal emitter area, so draw modelled sizes only.
    if device not in tech.PNP_EMITTERS:
        raise ValueError(f"no model for PNP {device!r}: choose one of {sorted(tech.PNP_EMITTERS)}")
    return UnitGeometry(tech.PNP_EMITTERS[device])


def unit_pnp(device: str = W3P40, dummy: bool = False, base_tied: bool = False) -> gdstk.Cell:
    """One PNP without its collector.

    The p+ emitter sits in an n-well (the base, contacted by an n+ tap ring), and the
    p-substrate is the collector. An active unit carries emitter and base up to met1.
    A unit with its base tied carries only the emitter up and runs the base's li1 out to
    the collector strip. A dummy does that with emitter and base shorted in li1.
    """
    unit = unit_geometry(device)
    kind = "dummy" if dummy else "diode" if base_tied else "unit"
    cell = gdstk.Cell(f"pnp_{kind}_{device.rsplit('_', 1)[-1]}")
    emitter = square(0, 0, unit.emitter)
    base_outer = square(0, 0, 2 * unit.base_outer)
    nwell = square(0, 0, 2 * unit.nwell_half)

    # Draw well, marker, emitter and base ring
    box(cell, tech.NWELL, nwell)
    box(cell, tech.PNPID, nwell)
    box(cell, tech.DIFF, emitter)
    box(cell, tech.PSDM, square(0, 0, 2 * unit.implant_split))
    ring(cell, tech.TAP, base_outer, BASE_TAP_W)
    ring(cell, tech.NSDM, grow(base_outer, tech.SDM_ENC_DIFF), BASE_TAP_W + tech.SDM_ENC_DIFF
         + (unit.base_inner - unit.implant_split))

    # Contact emitter and base
    cut_array(cell, tech.LICON, emitter, tech.LICON_W, tech.LICON_SPACE, tech.DIFF_ENC_LICON)
    ring_cuts(cell, tech.LICON, base_outer, BASE_TAP_W, tech.LICON_W, tech.LICON_SPACE,
              BASE_TAP_W + tech.LICON_SPACE)
    collector_reach = unit.collector_inner + BASE_TAP_W
    if dummy:
        # Tie emitter, base and collector in li1
        box(cell, tech.LI, square(0, 0, 2 * collector_reach))
        return cell

    # Carry the emitter up to met1, and the base with it unless it is tied to the collector
    box(cell, tech.LI, emitter)
    if base_tied:
        ring(cell, tech.LI, square(0, 0, 2 * collector_reach), collector_reach - unit.base_inner)
    else:
        ring(cell, tech.LI, base_outer, BASE_TAP_W)
    pad = emitter_pad(unit)
    cut_array(cell, tech.MCON, pad, tech.MCON_W, tech.MCON_SPACE, tech.MET1_ENC_MCON)
    if not base_tied:
        ring_cuts(cell, tech.MCON, base_outer, BASE_TAP_W, tech.MCON_W, tech.MCON_SPACE,
                  BASE_TAP_W + tech.MCON_SPACE)
    box(cell, tech.MET1, pad)
    if not base_tied:
        ring(cell, tech.MET1, base_outer, BASE_TAP_W)
    return cell


def emitter_pad(unit: UnitGeometry, cx: float = 0, cy: float = 0) -> Box:
    """Emitter metal: the emitter's square, kept no wider than wide metal (m1.3ab)."""
    return square(cx, cy, min(unit.emitter, tech.MET_WIDE_W))


# Site roles of a 3 x 3, north row first. In pnp_array, A and B are Q_A and Q_B and d is a
# dummy. In bias_pnp, 1 is Q1 and 8 one of the eight units around it.
CROSS_ROLES = ("dBd", "AdA", "dBd")
CENTRE_ROLES = ("888", "818", "888")


def pnp_array(pitch: float | None = None, device: str = W3P40) -> gdstk.Cell:
    """The 3 x 3 array of the bipolar core, with ports EA, EB, B and VSS.

    Q_A is the west and east units and Q_B the north and south units, so both pairs share
    the centroid at equal radius. Centre and corners are dummies. Neighbouring units share
    one p+ collector strip, and a closed p+ guard ring of the same width encloses the
    array, so every unit sees the same surroundings.
    """
    unit = unit_geometry(device)
    pitch = _checked_pitch(unit, pitch)
    active = unit_pnp(device)
    dummy = unit_pnp(device, dummy=True)
    top, edge = _unit_grid("pnp_array", CROSS_ROLES, {"A": active, "B": active, "d": dummy},
                           unit, pitch)
    _emitter_wiring(top, unit, pitch, edge)
    _base_wiring(top, unit, pitch)
    return top


def bias_pnp(pitch: float | None = None, device: str = W0P68) -> gdstk.Cell:
    """The bias core's PNP pair in a 3 x 3, with ports E1, E8 and VSS.

    Q1 is the centre unit, and the eight units around it in parallel make the other side
    of the 1 : 8 pair. Every base is tied to the collector in li1, so bases and collectors
    are all VSS. Strips and guard ring are drawn as in pnp_array.
    """
    unit = unit_geometry(device)
    pitch = _checked_pitch(unit, pitch)
    diode = unit_pnp(device, base_tied=True)
    top, edge = _unit_grid("bias_pnp", CENTRE_ROLES, {"1": diode, "8": diode}, unit, pitch)

    # Join the eight outer emitters in a met1 loop
    ring(top, tech.MET1, square(0, 0, 2 * pitch + EMITTER_STRAP_WIDTH), EMITTER_STRAP_WIDTH)
    label(top, tech.MET1, "E8", 0, pitch)

    # Strap E1 on met2 over the loop
    _emitter_via(top, unit, 0, 0, tech.MET2)
    _strap(top, tech.MET2, "E1", edge, across=True)
    return top


def _checked_pitch(unit: UnitGeometry, pitch: float | None) -> float:
    """The unit pitch, by default the least that the n-well spacing allows."""
    if pitch is None:
        return unit.min_pitch
    if isinstance(pitch, bool) or not isinstance(pitch, (int, float)) or pitch <= 0:
        raise ValueError(f"pitch must be a positive length in um, got {pitch!r}")
    if not is_on_grid(pitch):
        raise ValueError(f"pitch {pitch} um is off the {tech.GRID} um manufacturing grid")
    if pitch < unit.min_pitch - 1e-9:
        raise ValueError(f"pitch {pitch} um is below {unit.min_pitch:.3f} um, the least that "
                         "keeps n-wells of neighbouring units apart (nwell.2a)")
    return pitch


def _unit_grid(name: str, roles: tuple[str, ...], sites: dict[str, gdstk.Cell],
               unit: UnitGeometry, pitch: float) -> tuple[gdstk.Cell, float]:
    """Units placed by role on one pitch, with collector strips and guard ring.

    Returns the cell and the half-side of the guard ring's outer edge.
    """
    # Place units by role
    top = gdstk.Cell(name)
    size = len(roles)
    centres = [(i - (size - 1) / 2) * pitch for i in range(size)]
    for row, row_roles in enumerate(roles):
        for column, role in enumerate(row_roles):
            top.add(gdstk.Reference(sites[role], (centres[column], centres[size - 1 - row])))

    # Strip k runs between units k - 1 and k, so the first and last are guard-ring sides.
    strip_width = pitch - 2 * unit.collector_inner
    strips = [(centre - pitch / 2 - strip_width / 2, centre - pitch / 2 + strip_width / 2)
              for centre in centres]
    strips.append((strips[-1][0] + pitch, strips[-1][1] + pitch))
    edge = strips[-1][1]
    _collector(top, strips)
    _guard_ring(top, (-edge, -edge, edge, edge), strip_width)
    return top, edge


def _collector(top: gdstk.Cell, strips: list[tuple[float, float]]) -> None:
    """Shared p+ collector strips between the units, contacted and covered in li1."""
    edge = strips[-1][1]
    inner = strips[1:-1]
    for low, high in inner:
        for strip in ((low, -edge, high, edge), (-edge, low, edge, high)):
            box(top, tech.TAP, strip)
            box(top, tech.PSDM, grow(strip, tech.SDM_ENC_DIFF))
            box(top, tech.LI, strip)

    # Contact each crossing and each piece between crossings apart, so that no two
    # contact arrays overlap.
    pieces = [(x0, y0, x1, y1) for x0, x1 in inner for y0, y1 in inner]
    for (_, below), (above, _) in zip(strips, strips[1:]):
        for low, high in inner:
            pieces += [(low, below, high, above), (below, low, above, high)]
    for piece in pieces:
        cut_array(top, tech.LICON, piece, tech.LICON_W, tech.LICON_SPACE, tech.TAP_ENC_LICON)


def _guard_ring(top: gdstk.Cell, outer: Box, width: float) -> None:
    """The closed p+ substrate ring around the array: collector contact and guard ring."""
    ring(top, tech.TAP, outer, width)
    ring(top, tech.PSDM, grow(outer, tech.SDM_ENC_DIFF), width + 2 * tech.SDM_ENC_DIFF)
    ring_cuts(top, tech.LICON, outer, width, tech.LICON_W, tech.LICON_SPACE,
              width + tech.LICON_SPACE)
    ring(top, tech.LI, outer, width)
    ring_cuts(top, tech.MCON, outer, width, tech.MCON_W, tech.MCON_SPACE,
              width + tech.MCON_SPACE)
    ring(top, tech.MET1, outer, width)
    label(top, tech.MET1, "VSS", outer[0] + width / 2, 0)


def _emitter_wiring(top: gdstk.Cell, unit: UnitGeometry, pitch: float, edge: float) -> None:
    """EA on met2 west-east and EB on met3 north-south, both through the centre, so that
    both reach the array's edge at the same length."""
    # Strap EA on met2
    for cx in (-pitch, pitch):
        _emitter_via(top, unit, cx, 0, tech.MET2)
    _strap(top, tech.MET2, "EA", edge, across=True)

    # Strap EB on met3
    for cy in (-pitch, pitch):
        _emitter_via(top, unit, 0, cy, tech.MET3)
    _strap(top, tech.MET3, "EB", edge, across=False)


def _emitter_via(top: gdstk.Cell, unit: UnitGeometry, cx: float, cy: float,
                 metal: tech.Layer) -> None:
    """Vias from a unit's met1 emitter pad up to met2, or on to met3."""
    if metal not in (tech.MET2, tech.MET3):
        raise ValueError(f"emitter vias reach met2 or met3, not {metal.name}")
    pad = emitter_pad(unit, cx, cy)
    cut_array(top, tech.VIA1, pad, tech.VIA1_W, tech.VIA1_SPACE, tech.MET1_ENC_VIA1)
    box(top, tech.MET2, pad)
    if metal == tech.MET3:
        cut_array(top, tech.VIA2, pad, tech.VIA2_W, tech.VIA2_SPACE, tech.MET2_ENC_VIA2)
        box(top, tech.MET3, pad)


def _strap(top: gdstk.Cell, metal: tech.Layer, port: str, edge: float, across: bool) -> None:
    """A labelled strap through the centre from edge to edge, west-east if `across`,
    else south-north. The label sits at the west or north end."""
    half = EMITTER_STRAP_WIDTH / 2
    if across:
        box(top, metal, (-edge, -half, edge, half))
        label(top, metal, port, -edge + half, 0)
    else:
        box(top, metal, (-half, -edge, half, edge))
        label(top, metal, port, 0, edge - half)


def _base_wiring(top: gdstk.Cell, unit: UnitGeometry, pitch: float) -> None:
    """B: a met1 link across each inner crossing joins the base rings of neighbouring
    active units, west-north-east-south, in one loop around the centre dummy."""
    ring_inner = unit.base_outer - BASE_TAP_W   # inner edge of a base ring, from its unit's centre
    far = pitch - ring_inner                     # the neighbour's ring inner edge, seen from here
    for x_sign in (-1, 1):
        for y_sign in (-1, 1):
            x_edges = sorted((x_sign * ring_inner, x_sign * far))
            y_edges = sorted((y_sign * ring_inner, y_sign * far))
            box(top, tech.MET1, (x_edges[0], y_edges[0], x_edges[1], y_edges[1]))
    label(top, tech.MET1, "B", -pitch / 2, pitch / 2)
