"""SKY130 layers and design rules."""
from __future__ import annotations

import os
from dataclasses import dataclass
from pathlib import Path

KIT = "sky130A"

# Manufacturing grid (x.1) and GDS database unit, in um
GRID = 0.005
DBU = 0.001


@dataclass(frozen=True)
class Layer:
    name: str
    layer: int
    datatype: int

    @property
    def pair(self) -> tuple[int, int]:
        return (self.layer, self.datatype)


# GDS layer pairs, as listed in the SKY130 PDK documentation (GDS Layers Information)
NWELL = Layer("nwell", 64, 20)
DIFF = Layer("diff", 65, 20)
TAP = Layer("tap", 65, 44)
NSDM = Layer("nsdm", 93, 44)
PSDM = Layer("psdm", 94, 20)
LICON = Layer("licon", 66, 44)
LI = Layer("li1", 67, 20)
LI_LABEL = Layer("li1.label", 67, 5)
MCON = Layer("mcon", 67, 44)
MET1 = Layer("met1", 68, 20)
MET1_LABEL = Layer("met1.label", 68, 5)
VIA1 = Layer("via", 68, 44)
MET2 = Layer("met2", 69, 20)
MET2_LABEL = Layer("met2.label", 69, 5)
VIA2 = Layer("via2", 69, 44)
MET3 = Layer("met3", 70, 20)
MET3_LABEL = Layer("met3.label", 70, 5)
PNPID = Layer("pnp marker", 82, 44)
POLY = Layer("poly", 66, 20)
POLY_RES = Layer("poly.res", 66, 13)
URPM = Layer("urpm", 79, 20)
MET2_RESISTOR = Layer("met2.res", 69, 13)
NPC = Layer("npc", 95, 20)
LVTN = Layer("lvtn", 125, 44)
VIA3 = Layer("via3", 70, 44)
MET4 = Layer("met4", 71, 20)
MET4_LABEL = Layer("met4.label", 71, 5)
CAPM = Layer("capm", 89, 44)

LABEL_OF = {MET1: MET1_LABEL, MET2: MET2_LABEL, MET3: MET3_LABEL, LI: LI_LABEL,
            MET4: MET4_LABEL}

# Rule values in um, named after the SKY130 Periphery Rules

# Diffusion and tap (difftap.*)
DIFFTAP_W = 0.15            # difftap.1: least diff or tap width
DIFFTAP_SPACE = 0.27        # difftap.3: least diff-to-diff and tap-to-tap spacing
NWELL_ENC_PDIFF = 0.18      # difftap.8: nwell enclosure of p+ diffusion
NWELL_ENC_NTAP = 0.18       # difftap.10: nwell enclosure of n+ tap
PTAP_SPACE_NWELL = 0.13     # difftap.11: p+ tap spacing to nwell
NWELL_SPACE_NDIFF = 0.34    # difftap.9: n+ diffusion to nwell

# N-well (nwell.*)
NWELL_W = 0.84              # nwell.1
NWELL_SPACE = 1.27          # nwell.2a

# Implants (nsd.*, psd.*)
SDM_ENC_DIFF = 0.125        # nsd.5a / psd.5a: implant enclosure of diff or tap
SDM_W = 0.38                # nsd.1 / psd.1
SDM_SPACE = 0.38            # nsd.2 / psd.2

# Poly (poly.*) and low-threshold implant (lvtn.*)
POLY_W = 0.15               # poly.1a
POLY_SPACE = 0.21           # poly.2
LVTN_SPACE = 0.38           # lvtn.2
NPC_SPACE = 0.27            # npc.2

# Local-interconnect contact (licon.*)
LICON_W = 0.17              # licon.1: exact licon size
LICON_SPACE = 0.17          # licon.2
POLY_LICON_PDIFF_SPACE = 0.235  # licon.9 + psdm.5a: poly licon to p+ diffusion
DIFF_ENC_LICON = 0.06       # licon.5c: diff enclosure of licon, taken on all sides
TAP_ENC_LICON = 0.12        # licon.7: tap enclosure of licon, taken on all sides

# Local interconnect (li.*)
LI_W = 0.17                 # li.1
LI_SPACE = 0.17             # li.3
LI_ENC_LICON = 0.08         # li.5: li enclosure of licon on two adjacent edges

# Metal-1 contact (ct.*) and metal 1 (m1.*)
MCON_W = 0.17               # ct.1
MCON_SPACE = 0.19           # ct.2
MET1_W = 0.14               # m1.1
MET1_SPACE = 0.14           # m1.2
MET1_ENC_MCON = 0.06        # m1.5: met1 enclosure of mcon on two adjacent edges (all sides here)
MET_WIDE_W = 3.0            # m1.3ab, m2.3ab: metal wider than this keeps a larger spacing

# Least area of each metal (li.6, m1.6, m2.6, m3.6, m4.4a)
METAL_AREA = {"li1": 0.0561, "met1": 0.083, "met2": 0.0676, "met3": 0.24, "met4": 0.24}

# Via 1 (via.*) and metal 2 (m2.*)
VIA1_W = 0.15               # via.1a
VIA1_SPACE = 0.17           # via.2
MET1_ENC_VIA1 = 0.085       # via.5a: met1 enclosure of via on two adjacent edges (all sides here)
MET2_ENC_VIA1 = 0.085       # m2.5: met2 enclosure of via on two adjacent edges (all sides here)
MET2_W = 0.14               # m2.1
MET2_SPACE = 0.14           # m2.2

# Via 2 (via2.*) and metal 3 (m3.*)
VIA2_W = 0.20               # via2.1a
VIA2_SPACE = 0.20           # via2.2
MET2_ENC_VIA2 = 0.085       # via2.4a: met2 enclosure of via2 on two adjacent edges (all sides here)
MET3_ENC_VIA2 = 0.065       # m3.4: met3 enclosure of via2
MET3_W = 0.30               # m3.1
MET3_SPACE = 0.30           # m3.2
MET2_WIDE_SPACE = 0.28      # m2.3ab: spacing of metal 2 wider than 3 um

# Via 3 (via3.*), metal 4 (m4.*) and MIM capacitor (capm.*)
VIA3_W = 0.20               # via3.1
VIA3_SPACE = 0.20           # via3.2
MET3_ENC_VIA3 = 0.09        # via3.4: met3 enclosure of via3 on two adjacent edges (all sides here)
MET4_ENC_VIA3 = 0.065       # m4.3: met4 enclosure of via3
MET4_W = 0.30               # m4.1
MET4_SPACE = 0.30           # m4.2
MET4_WIDE_SPACE = 0.40      # m4.5ab: spacing of metal 4 wider than 3 um
CAPM_SPACE = 0.84           # capm.2a
MET3_ENC_CAPM = 0.14        # capm.3

# Precision poly resistors (urpm.*, poly.9)
URPM_SPACE = 0.84           # urpm.2
POLY_DIFF_SPACE = 0.48      # poly.9: precision resistor to diffusion

# Emitter side of each PNP the kit has a model for
PNP_EMITTERS = {
    "sky130_fd_pr__pnp_05v5_W0p68L0p68": 0.68,
    "sky130_fd_pr__pnp_05v5_W3p40L3p40": 3.40,
}


class KitError(RuntimeError):
    """The process kit asked for is not installed on this machine."""


def kit_root(kit: str = KIT) -> Path:
    """The folder of an installed process kit under PDK_ROOT."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set: the SKY130 process kit cannot be found")
    if kit != KIT:
        raise KitError(f"kit {kit!r} is not supported: intra-therm draws for {KIT} only")
    root = Path(pdk_root) / kit
    if not (root / "libs.tech").is_dir():
        raise KitError(f"kit {kit!r} is not installed under PDK_ROOT={pdk_root}")
    return root


def on_grid(value: float) -> float:
    """Snap a coordinate to the manufacturing grid (x.1)."""
    return round(round(value / GRID) * GRID, 6)


def is_on_grid(value: float) -> bool:
    return abs(value / GRID - round(value / GRID)) < 1e-6
