"""Substrate PNPs drawn from our own geometry, and the 3 x 3 `pnp_array` of the bipolar core.

A unit is a square p+ emitter in an n-well (the base, contacted by an n+ tap ring), all
inside the p-substrate (the collector).  Magic extracts it as the kit device whose emitter
area it matches: only the 0.68 um and 3.40 um emitters have models (architecture, section 2).

`pnp_array` (architecture, section 3.3): 3 x 3 sites on one pitch.  Q_A is the west and
east units, Q_B the north and south units, so both centroids sit at the centre and both
pairs at the same radius.  Centre and corners are dummies with emitter and base tied to
the substrate.  Neighbouring units share one p+ collector strip, and a closed p+ ring of
the same width, the guard ring, encloses the array, so every unit sees the same
surroundings.

Ports of `pnp_array`, in the order of its schematic: EA (met2), EB (met3), B (met1, the
bases of Q_A and Q_B), VSS (met1 on the guard ring: collector and substrate).
"""
from __future__ import annotations

from dataclasses import dataclass

import gdstk

from .. import tech
from ..geometry import Box, box, cut_array, grow, label, ring, ring_cuts, square
from ..tech import is_on_grid, on_grid

W3P40 = "sky130_fd_pr__pnp_05v5_W3p40L3p40"

# Width of the n+ base ring and of the p+ collector strips: one contact row with the
# tap enclosure of licon.7 on both sides.
BASE_TAP_W = tech.LICON_W + 2 * tech.TAP_ENC_LICON
# Emitter metal (met2, and met3 for EB) run out of the array as straps of this width.
EMITTER_STRAP_W = 1.0


@dataclass(frozen=True)
class UnitGeometry:
    """Half-sides (from the unit's centre) of each ring of a unit PNP."""

    emitter: float

    @property
    def emitter_half(self) -> float:
        return self.emitter / 2

    @property
    def base_inner(self) -> float:
        # difftap.3 between the emitter and the base tap; it also leaves room for the
        # implant enclosure (nsd.5a, psd.5a) of both, which meet half-way.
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
    if device not in tech.PNP_EMITTERS:
        raise ValueError(f"no model for PNP {device!r}: choose one of {sorted(tech.PNP_EMITTERS)}")
    return UnitGeometry(tech.PNP_EMITTERS[device])


def unit_pnp(device: str = W3P40, dummy: bool = False) -> gdstk.Cell:
    """One PNP without its collector: emitter, base ring, n-well, marker and contacts.

    An active unit carries emitter and base up to met1.  A dummy shorts emitter and base
    in li1 and runs that li1 out to the collector strip around it.
    """
    g = unit_geometry(device)
    cell = gdstk.Cell(f"pnp_{'dummy' if dummy else 'unit'}_{device.rsplit('_', 1)[-1]}")
    emitter = square(0, 0, g.emitter)
    base_outer = square(0, 0, 2 * g.base_outer)
    nwell = square(0, 0, 2 * g.nwell_half)

    box(cell, tech.NWELL, nwell)
    box(cell, tech.PNPID, nwell)
    box(cell, tech.DIFF, emitter)
    box(cell, tech.PSDM, square(0, 0, 2 * g.implant_split))
    ring(cell, tech.TAP, base_outer, BASE_TAP_W)
    ring(cell, tech.NSDM, grow(base_outer, tech.SDM_ENC_DIFF), BASE_TAP_W + tech.SDM_ENC_DIFF
         + (g.base_inner - g.implant_split))

    cut_array(cell, tech.LICON, emitter, tech.LICON_W, tech.LICON_SPACE, tech.DIFF_ENC_LICON)
    ring_cuts(cell, tech.LICON, base_outer, BASE_TAP_W, tech.LICON_W, tech.LICON_SPACE,
              BASE_TAP_W + tech.LICON_SPACE)
    if dummy:
        # li1 over emitter, base ring and on to the collector strip: E = B = C.
        box(cell, tech.LI, square(0, 0, 2 * (g.collector_inner + BASE_TAP_W)))
        return cell

    box(cell, tech.LI, emitter)
    ring(cell, tech.LI, base_outer, BASE_TAP_W)
    pad = emitter_pad(g)
    cut_array(cell, tech.MCON, pad, tech.MCON_W, tech.MCON_SPACE, tech.MET1_ENC_MCON)
    ring_cuts(cell, tech.MCON, base_outer, BASE_TAP_W, tech.MCON_W, tech.MCON_SPACE,
              BASE_TAP_W + tech.MCON_SPACE)
    box(cell, tech.MET1, pad)
    ring(cell, tech.MET1, base_outer, BASE_TAP_W)
    return cell


def emitter_pad(g: UnitGeometry, cx: float = 0, cy: float = 0) -> Box:
    """Emitter metal: the emitter's square, kept no wider than wide metal (m1.3ab)."""
    return square(cx, cy, min(g.emitter, tech.MET_WIDE_W))


# Site roles of the 3 x 3 array, north row first: A and B are Q_A and Q_B, d a dummy.
CROSS_ROLES = ("dBd", "AdA", "dBd")


def pnp_array(pitch: float | None = None, device: str = W3P40) -> gdstk.Cell:
    """The 3 x 3 array: Q_A west and east, Q_B north and south, dummies elsewhere."""
    g = unit_geometry(device)
    if pitch is None:
        pitch = g.min_pitch
    if isinstance(pitch, bool) or not isinstance(pitch, (int, float)) or pitch <= 0:
        raise ValueError(f"pitch must be a positive length in um, got {pitch!r}")
    if not is_on_grid(pitch):
        raise ValueError(f"pitch {pitch} um is off the {tech.GRID} um manufacturing grid")
    if pitch < g.min_pitch - 1e-9:
        raise ValueError(f"pitch {pitch} um is below {g.min_pitch:.3f} um, the least that "
                         "keeps n-wells of neighbouring units apart (nwell.2a)")

    active = unit_pnp(device)
    dummy = unit_pnp(device, dummy=True)
    top = gdstk.Cell("pnp_array")
    n = len(CROSS_ROLES)
    centres = [(i - (n - 1) / 2) * pitch for i in range(n)]
    for row, roles in enumerate(CROSS_ROLES):
        for col, role in enumerate(roles):
            unit = dummy if role == "d" else active
            top.add(gdstk.Reference(unit, (centres[col], centres[n - 1 - row])))

    strip_w = pitch - 2 * g.collector_inner
    # Strip k runs between unit k-1 and unit k; the outermost two are the guard ring's sides.
    strips = [(c - pitch / 2 - strip_w / 2, c - pitch / 2 + strip_w / 2) for c in centres]
    strips.append((strips[-1][0] + pitch, strips[-1][1] + pitch))
    edge = strips[-1][1]
    _collector(top, strips)
    _guard_ring(top, (-edge, -edge, edge, edge), strip_w)
    _emitter_wiring(top, g, pitch, edge)
    _base_wiring(top, g, pitch)
    return top


def _collector(top: gdstk.Cell, strips: list[tuple[float, float]]) -> None:
    """Shared p+ collector strips between the units, contacted and covered in li1."""
    edge = strips[-1][1]
    inner = strips[1:-1]
    for lo, hi in inner:
        for b in ((lo, -edge, hi, edge), (-edge, lo, edge, hi)):
            box(top, tech.TAP, b)
            box(top, tech.PSDM, grow(b, tech.SDM_ENC_DIFF))
            box(top, tech.LI, b)
    # Contacts fill each crossing of two inner strips and each piece of strip between
    # crossings, so that no two contact arrays overlap.
    pieces = [(x0, y0, x1, y1) for x0, x1 in inner for y0, y1 in inner]
    for (_, below), (above, _) in zip(strips, strips[1:]):
        for lo, hi in inner:
            pieces += [(lo, below, hi, above), (below, lo, above, hi)]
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


def _emitter_wiring(top: gdstk.Cell, g: UnitGeometry, pitch: float, edge: float) -> None:
    """EA on met2 west-east through the centre, EB on met3 north-south through it, so
    that both reach the array's edge at the same length."""
    for cx in (-pitch, pitch):
        pad = emitter_pad(g, cx, 0)
        cut_array(top, tech.VIA1, pad, tech.VIA1_W, tech.VIA1_SPACE, tech.MET1_ENC_VIA1)
        box(top, tech.MET2, pad)
    box(top, tech.MET2, (-edge, -EMITTER_STRAP_W / 2, edge, EMITTER_STRAP_W / 2))
    label(top, tech.MET2, "EA", -edge + EMITTER_STRAP_W / 2, 0)

    for cy in (-pitch, pitch):
        pad = emitter_pad(g, 0, cy)
        cut_array(top, tech.VIA1, pad, tech.VIA1_W, tech.VIA1_SPACE, tech.MET1_ENC_VIA1)
        box(top, tech.MET2, pad)
        cut_array(top, tech.VIA2, pad, tech.VIA2_W, tech.VIA2_SPACE, tech.MET2_ENC_VIA2)
        box(top, tech.MET3, pad)
    box(top, tech.MET3, (-EMITTER_STRAP_W / 2, -edge, EMITTER_STRAP_W / 2, edge))
    label(top, tech.MET3, "EB", 0, edge - EMITTER_STRAP_W / 2)


def _base_wiring(top: gdstk.Cell, g: UnitGeometry, pitch: float) -> None:
    """B: a met1 link across each inner crossing joins the base rings of neighbouring
    active units, west-north-east-south, in one loop around the centre dummy."""
    ring_inner = g.base_outer - BASE_TAP_W      # inner edge of a base ring, from its unit's centre
    far = pitch - ring_inner                     # the neighbour's ring inner edge, seen from here
    for sx in (-1, 1):
        for sy in (-1, 1):
            xs = sorted((sx * ring_inner, sx * far))
            ys = sorted((sy * ring_inner, sy * far))
            box(top, tech.MET1, (xs[0], ys[0], xs[1], ys[1]))
    label(top, tech.MET1, "B", -pitch / 2, pitch / 2)
