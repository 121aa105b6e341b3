"""Floorplan picture."""
from __future__ import annotations

import argparse
import hashlib
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from . import tech
from .figures import (CAPTION_INCHES, CAPTION_POINTS, ROOT, FiguresError, checkout_state,
                      commit_label, matplotlib_classes, read_report_inputs)

DRAWN = (tech.NWELL, tech.DIFF, tech.TAP, tech.POLY, tech.LI, tech.MET1, tech.MET2, tech.MET3,
         tech.MET4, tech.CAPM)
WIRES = (tech.LI, tech.MET1, tech.MET2, tech.MET3, tech.MET4)

# Close gaps of up to twice this (um) inside a block, so that its footprint reads as one
CLOSE_UM = 0.6

# An instance that covers more than this share of the top cell is drawn as a background
# that labels may lie on; the heater's spiral is one
BACKGROUND_SHARE = 0.5

# Search for room around a label in steps that double from this (um)
ROOM_STEP_UM = 0.5

# Leave this gap (um) between a block and a label placed beside it, so that its leader shows
LEADER_UM = 4.0

# A pin this close (um) to an edge of the top cell is labelled outside that edge
EDGE_UM = 2.0

FIGURE_INCHES = 8.0
MARGIN_INCHES = {"left": 0.62, "right": 0.12, "bottom": 0.48, "top": 0.32}
PAD_SHARE = 0.09
BLOCK_POINTS = (7.5, 6.5)
PIN_POINTS = 6.5
PIN_MARKER_POINTS = 2.2
LABEL_PAD_POINTS = 1.5

PALETTE = ("#a6cee3", "#b2df8a", "#fb9a99", "#fdbf6f", "#cab2d6", "#ffff99", "#8dd3c7",
           "#bebada", "#80b1d3", "#fccde5", "#d9d9d9", "#ccebc5")
BACKGROUND_COLOUR = "#f3dcc8"
WIRE_COLOUR = "#8c8c8c"
PIN_COLOUR = "#c00000"


@dataclass
class Block:
    cell: str
    footprints: list[kdb.Region]   # one per instance, in dbu of the top cell
    background: bool = False

    @property
    def label(self) -> str:
        count = len(self.footprints)
        return self.cell if count == 1 else f"{self.cell} × {count}"

    def region(self) -> kdb.Region:
        merged = kdb.Region()
        for footprint in self.footprints:
            merged += footprint
        return merged.merged()


@dataclass(frozen=True)
class Pin:
    name: str
    layer: str
    x: float
    y: float
    edge: str | None   # "bottom", "top", "left", "right", or None inside the cell


@dataclass
class Floorplan:
    top: str
    dbu: float
    extent: kdb.Box
    blocks: list[Block]
    pins: list[Pin]
    wires: kdb.Region
    texts: list[str] = field(default_factory=list)   # every text drawn, caption included


def _layer_region(layout: kdb.Layout, cell: kdb.Cell, layer: tech.Layer, deep: bool) -> kdb.Region:
    index = layout.find_layer(layer.layer, layer.datatype)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index) if deep else cell.shapes(index))


def _footprint(layout: kdb.Layout, cell: kdb.Cell, close: bool = True) -> kdb.Region:
    region = kdb.Region()
    for layer in DRAWN:
        region += _layer_region(layout, cell, layer, deep=True)
    if not close:
        return region.merged()
    gap = round(CLOSE_UM / layout.dbu)
    return region.merged().sized(gap).sized(-gap)


def read_floorplan(gds: Path) -> Floorplan:
    """The top cell's instances grouped by cell, its wiring and its port labels."""
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    extent = top.bbox()

    # Group the instances by cell, in the order of the file
    footprints: dict[int, kdb.Region] = {}
    placements: dict[str, tuple[int, list[kdb.ICplxTrans]]] = {}
    for instance in top.each_inst():
        index = instance.cell_index
        if index not in footprints:
            footprints[index] = _footprint(layout, layout.cell(index))
        placements.setdefault(instance.cell.name, (index, []))[1].extend(_transformations(instance))
    blocks = [Block(name, [footprints[index].transformed(trans) for trans in transformations])
              for name, (index, transformations) in placements.items()]
    if not blocks:
        blocks = [Block(top.name, [_footprint(layout, top)])]

    # Draw a background block as its own shapes, since closing its gaps would hide them
    for block in blocks:
        block.background = any(footprint.area() > BACKGROUND_SHARE * extent.area()
                               for footprint in block.footprints)
        if block.background and block.cell in placements:
            index, transformations = placements[block.cell]
            shapes = _footprint(layout, layout.cell(index), close=False)
            block.footprints = [shapes.transformed(trans) for trans in transformations]

    # Collect the wiring and the port labels of the top cell
    wires = kdb.Region()
    for layer in WIRES:
        wires += _layer_region(layout, top, layer, deep=False)
    pins = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                point = shape.text_dpos
                pins.append(Pin(name=shape.text_string, layer=_layer_name(info),
                                x=point.x, y=point.y, edge=_edge(point, extent.to_dtype(layout.dbu))))
    return Floorplan(top=top.name, dbu=layout.dbu, extent=extent, blocks=blocks, pins=pins,
                     wires=wires.merged())


def _transformations(instance: kdb.Instance) -> list[kdb.ICplxTrans]:
    if not instance.is_regular_array():
        return [instance.cplx_trans]
    return [kdb.ICplxTrans(kdb.Trans(instance.a * i + instance.b * j)) * instance.cplx_trans
            for i in range(instance.na) for j in range(instance.nb)]


def _layer_name(info: kdb.LayerInfo) -> str:
    for layer in vars(tech).values():
        if isinstance(layer, tech.Layer) and layer.pair == (info.layer, info.datatype):
            return layer.name
    return f"{info.layer}/{info.datatype}"


def _edge(point: kdb.DPoint, extent: kdb.DBox) -> str | None:
    distances = {"left": point.x - extent.left, "right": extent.right - point.x,
                 "bottom": point.y - extent.bottom, "top": extent.top - point.y}
    edge = min(distances, key=distances.get)
    return edge if distances[edge] <= EDGE_UM else None


def layout_caption(command: str, commit: str, gds: Path, run: Path | None) -> str:
    """The line under the picture that names the command, the layout, its run and the commit."""
    inputs = read_report_inputs(run) if run is not None else None
    if inputs is None:
        return f"{command} of {gds}, commit {commit}"
    digest = hashlib.sha256(gds.read_bytes()).hexdigest()
    signed = [relative for relative, value in inputs.items()
              if (ROOT / relative).resolve() == gds.resolve() and value == digest]
    if signed:
        return f"{command} of {gds}, the layout of the make signoff run, commit {commit}"
    return f"{command} of {gds}, not the layout of the make signoff run in {run}, commit {commit}"


class _Canvas:
    """The axes and the conversion between points of text and um of layout."""

    def __init__(self, plan: Floorplan, width: int):
        Figure, FigureCanvasAgg = matplotlib_classes()
        box = plan.extent.to_dtype(plan.dbu)
        pad = PAD_SHARE * max(box.width(), box.height())
        self.limits = kdb.DBox(box.left - pad, box.bottom - pad, box.right + pad, box.top + pad)

        # Size the figure to the layout, width fixed
        axes_width = FIGURE_INCHES - MARGIN_INCHES["left"] - MARGIN_INCHES["right"]
        axes_height = axes_width * self.limits.height() / self.limits.width()
        bottom = MARGIN_INCHES["bottom"] + CAPTION_INCHES
        height = axes_height + bottom + MARGIN_INCHES["top"]
        self.dpi = width / FIGURE_INCHES
        self.figure = Figure(figsize=(FIGURE_INCHES, height), dpi=self.dpi)
        FigureCanvasAgg(self.figure)
        self.axes = self.figure.add_axes((MARGIN_INCHES["left"] / FIGURE_INCHES, bottom / height,
                                          axes_width / FIGURE_INCHES, axes_height / height))
        self.axes.set_xlim(self.limits.left, self.limits.right)
        self.axes.set_ylim(self.limits.bottom, self.limits.top)
        self.axes.set_aspect("equal")
        self.um_per_point = self.limits.width() / (axes_width * 72)
        self.height_inches = height
        self.renderer = self.figure.canvas.get_renderer()

    def text_size(self, text: str, points: float, rotation: float = 0) -> tuple[float, float]:
        """Width and height of a label in um, its padding included."""
        probe = self.axes.text(0, 0, text, fontsize=points, rotation=rotation)
        extent = probe.get_window_extent(self.renderer)
        probe.remove()
        pad = 2 * LABEL_PAD_POINTS * self.um_per_point
        scale = self.um_per_point * 72 / self.dpi
        return extent.width * scale + pad, extent.height * scale + pad


def _patch(region: kdb.Region, dbu: float, **style):
    from matplotlib.patches import PathPatch
    from matplotlib.path import Path as PlotPath

    vertices, codes = [], []
    for polygon in region.each():
        loops = [list(polygon.each_point_hull())]
        loops += [list(polygon.each_point_hole(n)) for n in range(polygon.holes())]
        for loop in loops:
            vertices += [(point.x * dbu, point.y * dbu) for point in loop] + [(0, 0)]
            codes += [PlotPath.MOVETO] + [PlotPath.LINETO] * (len(loop) - 1) + [PlotPath.CLOSEPOLY]
    return PathPatch(PlotPath(vertices, codes), **style) if vertices else None


def _spot(free: kdb.Region, size: tuple[float, float], target: kdb.DPoint, dbu: float,
          roomy: bool = True) -> kdb.DPoint | None:
    """The centre nearest target of a label of size (um) wholly in free, in its roomiest part if roomy."""
    half_width, half_height = (round(extent / 2 / dbu) + 1 for extent in size)
    centres = free.sized(-half_width, -half_height, 2)
    if centres.is_empty():
        return None

    # Keep the centres that leave the widest clearance around the label
    clearance = round(ROOM_STEP_UM / dbu)
    while roomy:
        roomier = free.sized(-half_width - clearance, -half_height - clearance, 2)
        if roomier.is_empty():
            break
        centres, clearance = roomier, 2 * clearance
    wanted = kdb.Point(round(target.x / dbu), round(target.y / dbu))
    best, best_distance = None, math.inf
    for polygon in centres.each():
        if polygon.inside(wanted):
            return target
        for edge in polygon.each_edge():
            point = _nearest_on_edge(edge, wanted)
            distance = point.distance(wanted)
            if distance < best_distance:
                best, best_distance = point, distance
    return kdb.DPoint(best.x * dbu, best.y * dbu)


def _nearest_on_edge(edge: kdb.Edge, point: kdb.Point) -> kdb.Point:
    dx, dy = edge.dx(), edge.dy()
    length = dx * dx + dy * dy
    if length == 0:
        return edge.p1
    share = max(0.0, min(1.0, ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / length))
    return kdb.Point(round(edge.p1.x + share * dx), round(edge.p1.y + share * dy))


def _box(centre: kdb.DPoint, size: tuple[float, float], dbu: float) -> kdb.Region:
    return kdb.Region(kdb.DBox(centre.x - size[0] / 2, centre.y - size[1] / 2,
                               centre.x + size[0] / 2, centre.y + size[1] / 2).to_itype(dbu))


def _spread(wanted: list[float], pitch: float) -> list[float]:
    """Positions as near the wanted ones (sorted) as a least pitch between neighbours allows."""
    clusters = []   # each [count, centre]
    for position in wanted:
        clusters.append([1, position])

        # Merge the last two clusters while they overlap
        while len(clusters) > 1:
            (first_count, first_centre), (second_count, second_centre) = clusters[-2:]
            if second_centre - second_count * pitch / 2 >= first_centre + first_count * pitch / 2:
                break
            count = first_count + second_count
            clusters[-2:] = [[count, (first_centre * first_count + second_centre * second_count) / count]]
    positions = []
    for count, centre in clusters:
        positions += [centre + (k - (count - 1) / 2) * pitch for k in range(count)]
    return positions


def draw_floorplan(plan: Floorplan, png: Path, width: int, caption_text: str) -> None:
    canvas = _Canvas(plan, width)
    axes, dbu = canvas.axes, plan.dbu
    die = plan.extent.to_dtype(dbu)
    labels = []   # (text, centre, points, rotation, anchor or None)

    # Fill the blocks, the background first and the smallest last
    order = sorted(plan.blocks, key=lambda block: (not block.background, -block.region().area()))
    colours = iter(PALETTE * (len(plan.blocks) // len(PALETTE) + 1))
    for z, block in enumerate(order):
        fill = BACKGROUND_COLOUR if block.background else next(colours)
        for footprint in block.footprints:
            patch = _patch(footprint, dbu, facecolor=fill, edgecolor=_darker(fill), linewidth=0.6,
                           zorder=1 if block.background else 3 + z)
            if patch is not None:
                axes.add_patch(patch)

    # Draw the wiring between the background and the blocks
    wires = _patch(plan.wires, dbu, facecolor=WIRE_COLOUR, edgecolor="none", alpha=0.55, zorder=2)
    if wires is not None:
        axes.add_patch(wires)
    axes.add_patch(_rectangle(die, edgecolor="black", facecolor="none", linewidth=0.8, zorder=20))

    # Label each block inside its visible part, or beside it with a leader
    solid = kdb.Region()
    for block in plan.blocks:
        if not block.background:
            solid += block.region()
    marker = 3 * PIN_MARKER_POINTS * canvas.um_per_point
    taken = kdb.Region()
    for pin in plan.pins:
        taken += _box(kdb.DPoint(pin.x, pin.y), (marker, marker), dbu)
    for position, block in enumerate(order):
        visible = block.region()
        for later in order[position + 1:]:
            visible -= later.region()
        visible -= taken
        if visible.is_empty():
            visible = block.region()
        target = visible.bbox().to_dtype(dbu).center()
        placed = None
        for points in BLOCK_POINTS:
            size = canvas.text_size(block.label, points)
            centre = _spot(visible, size, target, dbu)
            if centre is not None:
                placed = (centre, points, None)
                break
        if placed is None:
            points = BLOCK_POINTS[-1]
            size = canvas.text_size(block.label, points)
            room = kdb.Region(canvas.limits.to_itype(dbu)) - solid.sized(round(LEADER_UM / dbu)) - taken
            centre = _spot(room, size, target, dbu, roomy=False)
            if centre is None:
                centre = target
            placed = (centre, points, _nearest_point(block.region(), centre, dbu))
        centre, points, anchor = placed
        taken += _box(centre, canvas.text_size(block.label, points), dbu)
        labels.append((block.label, centre, points, 0, anchor))

    # Fan the edge pins out beyond their edge
    leader = 2.2 * canvas.um_per_point * PIN_POINTS
    for edge in ("bottom", "top", "left", "right"):
        pins = sorted((pin for pin in plan.pins if pin.edge == edge),
                      key=lambda pin: pin.x if edge in ("bottom", "top") else pin.y)
        if not pins:
            continue
        across = edge in ("bottom", "top")
        sizes = [canvas.text_size(pin.name, PIN_POINTS, 90 if across else 0) for pin in pins]
        pitch = max(size[0] if across else size[1] for size in sizes) + 0.4 * canvas.um_per_point * PIN_POINTS
        along = _spread([pin.x if across else pin.y for pin in pins], pitch)
        for pin, size, position in zip(pins, sizes, along):
            outward = {"bottom": (0, -1), "top": (0, 1), "left": (-1, 0), "right": (1, 0)}[edge]
            edge_point = (pin.x if across else (die.left if edge == "left" else die.right),
                          pin.y if not across else (die.bottom if edge == "bottom" else die.top))
            bend = (edge_point[0] + outward[0] * leader * 0.4, edge_point[1] + outward[1] * leader * 0.4)
            end = ((position, bend[1] + outward[1] * leader * 0.6) if across
                   else (bend[0] + outward[0] * leader * 0.6, position))
            axes.plot([pin.x, edge_point[0], bend[0], end[0]], [pin.y, edge_point[1], bend[1], end[1]],
                      color=PIN_COLOUR, linewidth=0.5, zorder=21)
            centre = kdb.DPoint(end[0] + outward[0] * size[0] / 2, end[1] + outward[1] * size[1] / 2)
            labels.append((pin.name, centre, PIN_POINTS, 90 if across else 0, None))

    # Mark every pin, and label those inside the cell beside their marker
    for pin in plan.pins:
        axes.plot([pin.x], [pin.y], marker="s", markersize=PIN_MARKER_POINTS, color=PIN_COLOUR, zorder=22)
        if pin.edge is not None:
            continue
        size = canvas.text_size(pin.name, PIN_POINTS)
        reach = 1.5 * max(size)
        room = _box(kdb.DPoint(pin.x, pin.y), (4 * reach, 4 * reach), dbu) - taken \
            - _box(kdb.DPoint(pin.x, pin.y), (reach, reach), dbu)
        centre = (_spot(room, size, kdb.DPoint(pin.x + reach, pin.y), dbu, roomy=False)
                  or kdb.DPoint(pin.x + reach, pin.y))
        taken += _box(centre, size, dbu)
        labels.append((pin.name, centre, PIN_POINTS, 0, (pin.x, pin.y)))

    # Write the labels
    plan.texts = []
    for text, centre, points, rotation, anchor in labels:
        style = {"fontsize": points, "rotation": rotation, "ha": "center", "va": "center",
                 "zorder": 30, "bbox": {"boxstyle": f"square,pad={LABEL_PAD_POINTS / points:.3f}",
                                        "facecolor": "white", "edgecolor": "none", "alpha": 0.8}}
        if anchor is None:
            axes.text(centre.x, centre.y, text, **style)
        else:
            axes.annotate(text, xy=anchor, xytext=(centre.x, centre.y),
                          arrowprops={"arrowstyle": "-", "color": "0.2", "linewidth": 0.5,
                                      "shrinkA": 0, "shrinkB": 0}, **style)
        plan.texts.append(text)

    # Write the title, axes and caption
    axes.set_title(f"{plan.top}: the top cell's blocks and pins", fontsize=9)
    axes.set_xlabel("x (µm)", fontsize=8)
    axes.set_ylabel("y (µm)", fontsize=8)
    axes.tick_params(labelsize=7)
    canvas.figure.text(0.01, 0.04 / canvas.height_inches, caption_text, fontsize=CAPTION_POINTS,
                       color="0.35", ha="left", va="bottom")
    plan.texts.append(caption_text)
    png.parent.mkdir(parents=True, exist_ok=True)
    canvas.figure.savefig(png, dpi=canvas.dpi)


def _nearest_point(region: kdb.Region, point: kdb.DPoint, dbu: float) -> tuple[float, float]:
    wanted = kdb.Point(round(point.x / dbu), round(point.y / dbu))
    best = min((_nearest_on_edge(edge, wanted) for edge in region.edges().each()),
               key=lambda candidate: candidate.distance(wanted))
    return best.x * dbu, best.y * dbu


def _rectangle(box: kdb.DBox, **style):
    from matplotlib.patches import Rectangle
    return Rectangle((box.left, box.bottom), box.width(), box.height(), **style)


def _darker(colour: str) -> str:
    red, green, blue = (int(colour[k:k + 2], 16) for k in (1, 3, 5))
    return "#" + "".join(f"{round(0.55 * value):02x}" for value in (red, green, blue))


def render(gds: Path, png: Path, width: int = 1600, caption_text: str | None = None) -> Floorplan:
    """Draw the floorplan of the top cell of `gds` into `png`, `width` pixels wide."""
    if not gds.is_file():
        raise FileNotFoundError(f"no layout {gds}; run make or make signoff to build it")
    plan = read_floorplan(gds)
    draw_floorplan(plan, png, width, caption_text or f"{gds}")
    return plan


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m intratherm.render",
        description="Draw a layout's top cell into a PNG, its instances as named blocks and its "
                    "labels as pins. The layout is only read.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=1600, help="picture width in pixels")
    parser.add_argument("--run", type=Path,
                        help="a sign-off run folder whose report says whether this is its layout")
    parser.add_argument("--command", default="python -m intratherm.render",
                        help="the command that the caption names (default: %(default)s)")
    parser.add_argument("--commit",
                        help="the commit that the caption names (default: git's HEAD, marked "
                             "+ local changes when a tracked file has changed)")
    args = parser.parse_args(argv)
    try:
        if not args.gds.is_file():
            raise FileNotFoundError(f"no layout {args.gds}; run make or make signoff to build it")

        # Name the layout, its run and the commit
        commit = args.commit or commit_label(*checkout_state())
        caption_text = layout_caption(args.command, commit, args.gds, args.run)
        print(f"render: caption \"{caption_text}\"", file=sys.stderr)

        # Draw the picture
        plan = render(args.gds, args.png, args.width, caption_text)
    except (FileNotFoundError, FiguresError) as error:
        print(f"render: ERROR {error}", file=sys.stderr)
        return 1
    print(f"render: {len(plan.blocks)} blocks, {len(plan.pins)} pins")
    print(f"render: wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
