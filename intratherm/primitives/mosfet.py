"""MOS devices from Magic."""
from __future__ import annotations

import functools
import math
from dataclasses import dataclass
from numbers import Real

import gdstk

from .. import magic, tech
from ..geometry import Box, hull, outline, transform
from ..tech import on_grid

# Model, least width and least length of each kind drawn
KINDS = {
    "nfet": ("sky130_fd_pr__nfet_01v8", 0.42, 0.15),
    "pfet": ("sky130_fd_pr__pfet_01v8", 0.42, 0.15),
    "pfet_lvt": ("sky130_fd_pr__pfet_01v8_lvt", 0.42, 0.35),
}
SIZE_STEP = 0.01


@dataclass(frozen=True)
class Mosfet:
    """A device as Magic drew it, centred on the origin, gates running north to south.

    `terminals` are the met1 strips over the diffusion contacts, west to east, so a
    source or drain is every other one. `gates` are the met1 pads over the gate contacts,
    west to east, north pads before south ones.
    """

    cell: gdstk.Cell
    kind: str
    width: float
    length: float
    fingers: int
    terminals: tuple[Box, ...]
    gates: tuple[Box, ...]

    @property
    def model(self) -> str:
        return KINDS[self.kind][0]

    @property
    def extent(self) -> Box:
        return outline(self.cell)

    def shapes(self, layer: tech.Layer) -> list[Box]:
        return [outline(polygon) for polygon in self.cell.get_polygons(
            layer=layer.layer, datatype=layer.datatype)]

    def layer_extent(self, layer: tech.Layer) -> Box:
        return hull(self.shapes(layer))

    @property
    def gate_contacts(self) -> list[Box]:
        """The licons on poly, north or south of the diffusion."""
        diffusion = self.layer_extent(tech.DIFF)
        return [c for c in self.shapes(tech.LICON) if c[1] >= diffusion[3] or c[3] <= diffusion[1]]


@dataclass(frozen=True)
class Placed:
    """A device placed in a cell, with its pads where they landed.

    The pads keep the device's own order, which a turn can reverse.
    """

    device: Mosfet
    origin: tuple[float, float]
    rotation: int
    x_reflection: bool

    def moved(self, corners: Box) -> Box:
        return transform(corners, self.origin, self.rotation, self.x_reflection)

    @property
    def terminals(self) -> list[Box]:
        return [self.moved(pad) for pad in self.device.terminals]

    @property
    def gates(self) -> list[Box]:
        return [self.moved(pad) for pad in self.device.gates]

    @property
    def extent(self) -> Box:
        return self.moved(self.device.extent)

    def layer_extent(self, layer: tech.Layer) -> Box:
        return self.moved(self.device.layer_extent(layer))

    def shapes(self, layer: tech.Layer) -> list[Box]:
        return [self.moved(shape) for shape in self.device.shapes(layer)]

    @property
    def gate_contacts(self) -> list[Box]:
        return [self.moved(contact) for contact in self.device.gate_contacts]


def place(cell: gdstk.Cell, device: Mosfet, origin: tuple[float, float], rotation: int = 0,
          x_reflection: bool = False) -> Placed:
    """Place a device turned by `rotation` quarter turns anticlockwise."""
    origin = (on_grid(origin[0]), on_grid(origin[1]))
    cell.add(gdstk.Reference(device.cell, origin, rotation=rotation * math.pi / 2,
                             x_reflection=x_reflection))
    return Placed(device, origin, rotation % 4, x_reflection)


def mosfet(kind: str, width: float, length: float, fingers: int = 1, north: bool = True,
           south: bool = False) -> Mosfet:
    """A device of `fingers` gates, each `width` wide and `length` long.

    `north` and `south` ask for gate contacts at those ends of the gates.
    """
    check(kind, width, length, fingers)
    if not (north or south):
        raise ValueError("a device needs gate contacts at one end at least")
    return _drawn(kind, round(width, 2), round(length, 2), fingers, north, south)


def check(kind: object, width: object, length: object, fingers: object = 1) -> None:
    """Raise ValueError for a size the kit has no device for."""
    if kind not in KINDS:
        raise ValueError(f"no MOS kind {kind!r}: choose one of {', '.join(KINDS)}")
    _, least_width, least_length = KINDS[kind]
    for name, value, least in (("width", width, least_width), ("length", length, least_length)):
        if not _is_length(value) or value < least - 1e-9:
            raise ValueError(f"{kind} {name} must be at least {least} um, got {value!r}")
        if abs(value / SIZE_STEP - round(value / SIZE_STEP)) > 1e-6:
            raise ValueError(f"{kind} {name} {value} um is not a multiple of {SIZE_STEP} um")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise ValueError(f"fingers must be a positive count, got {fingers!r}")


@functools.lru_cache(maxsize=None)
def _drawn(kind: str, width: float, length: float, fingers: int, north: bool,
           south: bool) -> Mosfet:
    model = KINDS[kind][0]
    parameters = (f"w {width:.2f} l {length:.2f} m 1 nf {fingers} guard 0 "
                  f"topc {int(north)} botc {int(south)} full_metal 1")
    library = magic.run("device", {"device": model, "parameters": parameters})
    drawn = [cell for cell in library.cells if cell.name.startswith(model)]
    if len(drawn) != 1:
        raise magic.MagicError(f"Magic wrote {[cell.name for cell in library.cells]}, "
                               f"not one {model} cell")
    cell = drawn[0]
    ends = "n" * north + "s" * south
    cell.name = f"{kind}_w{width:.2f}_l{length:.2f}_f{fingers}{ends}".replace(".", "p")

    # Sort met1 into diffusion strips and gate pads
    diffusion = _single(cell, tech.DIFF)
    strips, pads = [], []
    for polygon in cell.get_polygons(layer=tech.MET1.layer, datatype=tech.MET1.datatype):
        corners = outline(polygon)
        inside = corners[1] >= diffusion[1] - 1e-9 and corners[3] <= diffusion[3] + 1e-9
        (strips if inside else pads).append(corners)
    strips.sort()
    pads.sort(key=lambda pad: (pad[0], -pad[1]))

    # Hold the drawing to the size asked for, since the kit's generator clamps some
    # sizes with only a message
    gates = sorted(corners for corners in (outline(polygon) for polygon in cell.get_polygons(
        layer=tech.POLY.layer, datatype=tech.POLY.datatype))
        if corners[1] < diffusion[1] and corners[3] > diffusion[3])
    lengths = {round(g[2] - g[0], 3) for g in gates}
    expected_pads = fingers * (int(north) + int(south))
    if (round(diffusion[3] - diffusion[1], 3) != width or lengths != {length}
            or len(gates) != fingers or len(strips) != fingers + 1 or len(pads) != expected_pads):
        raise magic.MagicError(
            f"Magic drew {cell.name} with diffusion {diffusion}, gate lengths {sorted(lengths)}, "
            f"{len(gates)} gates, {len(strips)} diffusion strips and {len(pads)} gate pads")
    return Mosfet(cell, kind, width, length, fingers, tuple(strips), tuple(pads))


def _single(cell: gdstk.Cell, layer: tech.Layer) -> Box:
    boxes = [outline(polygon) for polygon in cell.get_polygons(layer=layer.layer,
                                                              datatype=layer.datatype)]
    if len(boxes) != 1:
        raise magic.MagicError(f"{cell.name}: expected one {layer.name} shape, found {len(boxes)}")
    return boxes[0]



def _is_length(value: object) -> bool:
    return isinstance(value, Real) and not isinstance(value, bool) and math.isfinite(value)
