"""Heater field solve."""
from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb
import numpy as np
import scipy.sparse as sparse
import scipy.sparse.csgraph as csgraph
import scipy.sparse.linalg as linalg

from .. import tech
from ..gds import read_gds
from ..primitives import heater as heater_cell

STEPS = (0.25, 0.125, 0.0625)   # um, coarsest first
TOLERANCE = 0.02                # squares between the two finest grids
PULSE_CURRENT = heater_cell.PULSE_CURRENT
CORNERS = ("tt", "ss", "ff")

# Orders of convergence outside this range mean that the grids are not yet in the
# asymptotic range, so the extrapolation is refused. A re-entrant corner gives 4/3.
ORDER_RANGE = (0.8, 3.0)

# Grids that agree this closely, relative to the squares, hold the field exactly (a uniform
# strip), and their differences are round-off that would give a meaningless order.
EXACT = 1e-9


class FieldError(Exception):
    """The drawing cannot be solved, or the solve did not converge."""


@dataclass(frozen=True)
class Strip:
    """The resistor body in nm, and the edges where it meets each pad."""

    body: kdb.Region
    terminals: tuple[list[kdb.Edge], list[kdb.Edge]]

    @property
    def width(self) -> float:
        """Width of the strip at its terminals, in um."""
        return sum(edge.length() for edge in self.terminals[0]) * tech.DBU


@dataclass(frozen=True)
class Solution:
    """One grid's solve, at unit sheet conductance and 1 V across the terminals."""

    step: float
    squares: float
    nodes: int
    field: np.ndarray        # potential gradient in each element, 1/um
    areas: np.ndarray        # area of each element, um2

    def current_density(self, current: float) -> np.ndarray:
        """Sheet current density in each element, A/um, with `current` through the strip."""
        return current * self.squares * self.field

    def peak_current_density(self, current: float) -> float:
        return float(self.current_density(current).max())

    def area_over(self, current: float, sheet: float, power_density: float) -> float:
        """Metal area, um2, where the local power density exceeds `power_density` W/um2."""
        local = sheet * self.current_density(current) ** 2
        return float(self.areas[local > power_density].sum())


@dataclass(frozen=True)
class Result:
    """Squares on each grid and their extrapolation."""

    solutions: tuple[Solution, ...]
    squares: float
    order: float
    width: float

    @property
    def finest(self) -> Solution:
        return self.solutions[-1]

    def resistance(self, corner: str, literal_tref: bool = False) -> float:
        """Resistance at room temperature from the card, with or without its tref."""
        value = heater_cell.CARD[corner].resistance(self.squares, self.width)
        return value * heater_cell.tref_factor() if literal_tref else value


# Reading the drawing

def read_strip(path: str | Path) -> Strip:
    """Metal 2 and the resistor marker of the top cell of a GDS file, as a strip."""
    path = Path(path)
    layout = read_gds(path, FieldError)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise FieldError(f"{path}: {len(tops)} top cells, expected one")
    if layout.dbu != tech.DBU:
        raise FieldError(f"{path}: database unit {layout.dbu} um, expected {tech.DBU} um")
    metal = _layer(layout, tops[0], tech.MET2, path)
    marker = _layer(layout, tops[0], tech.MET2_RESISTOR, path)
    return strip_of(metal, marker)


def _layer(layout: kdb.Layout, top: kdb.Cell, layer: tech.Layer, path: Path) -> kdb.Region:
    index = layout.find_layer(layer.layer, layer.datatype)
    shapes = kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index))
    if shapes.is_empty():
        raise FieldError(f"{path}: nothing on {layer.name} ({layer.layer}/{layer.datatype})")
    return shapes.merged()


def strip_of(metal: kdb.Region, marker: kdb.Region) -> Strip:
    """The body is metal under the marker; a terminal is where it borders unmarked metal."""
    body = (metal & marker).merged()
    pads = (metal - marker).merged()
    if body.is_empty():
        raise FieldError("the marker covers no metal")
    if body.count() != 1:
        raise FieldError(f"the body is {body.count()} separate pieces, expected one strip")

    # Collect the body's edges that a pad shares, pad by pad
    groups = []
    for pad in pads.each():
        shared = body.edges() & kdb.Region(pad).edges()
        if not shared.is_empty():
            groups.append(list(shared.merged().each()))
    if len(groups) != 2:
        raise FieldError(f"the body meets {len(groups)} pads, expected two terminals")
    return Strip(body, (groups[0], groups[1]))


# Mesh

def _grid_lines(values: np.ndarray, step_nm: float) -> np.ndarray:
    """Every vertex coordinate, with each gap split evenly to at most the step."""
    lines = [values[0]]
    for a, b in zip(values, values[1:]):
        parts = max(1, math.ceil((b - a) / step_nm - 1e-9))
        lines += [round(a + (b - a) * k / parts) for k in range(1, parts + 1)]
    return np.array(lines, dtype=np.int64)


def _edges(body: kdb.Region) -> np.ndarray:
    return np.array([(e.p1.x, e.p1.y, e.p2.x, e.p2.y) for e in body.edges().each()],
                    dtype=np.float64)


def _inside(edges: np.ndarray, x: np.ndarray, y: np.ndarray) -> np.ndarray:
    """Even-odd test of points against the body's edges, by a ray towards +x."""
    x0, y0, x1, y1 = (edges[:, k][:, None] for k in range(4))
    spans = (y0 > y) != (y1 > y)
    with np.errstate(divide="ignore", invalid="ignore"):
        crossing = x0 + (y - y0) * (x1 - x0) / (y1 - y0)
    return (np.sum(spans & (crossing > x), axis=0) % 2) == 1


def _inside_cells(edges: np.ndarray, xs: np.ndarray, ys: np.ndarray) -> np.ndarray:
    """Cells whose centre lies in the body, row by row."""
    centres_x = (xs[:-1] + xs[1:]) / 2
    centres_y = (ys[:-1] + ys[1:]) / 2
    slanted = edges[edges[:, 1] != edges[:, 3]]
    x0, y0, x1, y1 = slanted.T
    inside = np.zeros((len(centres_y), len(centres_x)), dtype=bool)
    for j, yc in enumerate(centres_y):
        spans = (np.minimum(y0, y1) < yc) & (np.maximum(y0, y1) > yc)
        crossings = np.sort(x0[spans] + (yc - y0[spans]) * (x1[spans] - x0[spans])
                            / (y1[spans] - y0[spans]))
        inside[j] = np.searchsorted(crossings, centres_x) % 2 == 1
    return inside


def _cut_cells(edges: np.ndarray, xs: np.ndarray, ys: np.ndarray) -> dict:
    """Cells that a slanted edge passes through, each with the edges that cross it."""
    cut: dict[tuple[int, int], list[int]] = {}
    for index, (x0, y0, x1, y1) in enumerate(edges):
        if x0 == x1 or y0 == y1:
            continue
        low, high = sorted((y0, y1))
        first = np.searchsorted(ys, low, side="right") - 1
        last = np.searchsorted(ys, high, side="left")
        for j in range(first, last):
            ya, yb = max(ys[j], low), min(ys[j + 1], high)
            xa = x0 + (ya - y0) * (x1 - x0) / (y1 - y0)
            xb = x0 + (yb - y0) * (x1 - x0) / (y1 - y0)
            xa, xb = sorted((xa, xb))
            start = np.searchsorted(xs, xa, side="right") - 1
            stop = np.searchsorted(xs, xb, side="left")
            for i in range(max(start, 0), min(stop, len(xs) - 1)):
                cut.setdefault((i, j), []).append(index)
    return cut


def _split(polygon: list[tuple[float, float]], line: tuple[float, ...]) -> list[list]:
    """A convex polygon split by the infinite line through an edge."""
    x0, y0, x1, y1 = line
    side = [(x1 - x0) * (y - y0) - (y1 - y0) * (x - x0) for x, y in polygon]
    pieces: list[list] = [[], []]
    for k, (point, value) in enumerate(zip(polygon, side)):
        following = polygon[(k + 1) % len(polygon)]
        next_value = side[(k + 1) % len(polygon)]
        if value >= 0:
            pieces[0].append(point)
        if value <= 0:
            pieces[1].append(point)
        if value * next_value < 0:
            t = value / (value - next_value)
            crossing = (round(point[0] + t * (following[0] - point[0])),
                        round(point[1] + t * (following[1] - point[1])))
            pieces[0].append(crossing)
            pieces[1].append(crossing)
    return [_clean(piece) for piece in pieces if len(_clean(piece)) >= 3]


def _clean(polygon: list) -> list:
    points = []
    for point in polygon:
        if not points or point != points[-1]:
            points.append(point)
    if len(points) > 1 and points[0] == points[-1]:
        points.pop()
    return points


def _area(polygon: list) -> float:
    return 0.5 * sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1)
                     in zip(polygon, polygon[1:] + polygon[:1]))


def _triangles(edges: np.ndarray, xs: np.ndarray, ys: np.ndarray, cut: dict) -> np.ndarray:
    """The body's part of each cut cell as triangles, shape (n, 3, 2), in nm."""
    pieces = []
    for (i, j), crossing in cut.items():
        cell = [(xs[i], ys[j]), (xs[i + 1], ys[j]), (xs[i + 1], ys[j + 1]), (xs[i], ys[j + 1])]
        parts = [[(int(x), int(y)) for x, y in cell]]
        for index in crossing:
            parts = [piece for part in parts for piece in _split(part, tuple(edges[index]))]
        pieces += [part for part in parts if abs(_area(part)) > 1.0]
    if not pieces:
        return np.zeros((0, 3, 2))

    # Keep the pieces whose centroid lies in the body
    centroids = np.array([np.mean(piece, axis=0) for piece in pieces])
    keep = _inside(edges, centroids[:, 0], centroids[:, 1])
    triangles = [(piece[0], piece[k], piece[k + 1])
                 for piece, kept in zip(pieces, keep) if kept
                 for k in range(1, len(piece) - 1)]
    return np.array(triangles, dtype=np.float64)


# Solve

def _p1_stiffness(points: np.ndarray) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Linear element matrices of triangles, with their areas and gradient operators."""
    (x0, y0), (x1, y1), (x2, y2) = (points[:, k].T for k in range(3))
    twice = (x1 - x0) * (y2 - y0) - (x2 - x0) * (y1 - y0)
    b = np.stack([y1 - y2, y2 - y0, y0 - y1], axis=1) / twice[:, None]
    c = np.stack([x2 - x1, x0 - x2, x1 - x0], axis=1) / twice[:, None]
    area = np.abs(twice) / 2
    matrices = area[:, None, None] * (b[:, :, None] * b[:, None, :] + c[:, :, None] * c[:, None, :])
    return matrices, area, np.stack([b, c], axis=1)


OFFSET = 1 << 30
SPAN = 1 << 31


def _keys(x: np.ndarray, y: np.ndarray) -> np.ndarray:
    """One integer for each point in nm, which sorts and compares exactly."""
    return ((np.asarray(x, dtype=np.int64) + OFFSET) * SPAN
            + np.asarray(y, dtype=np.int64) + OFFSET)


def solve(strip: Strip, step: float) -> Solution:
    """Squares between the terminals on one grid of at most `step` um."""
    scale = 1 / tech.DBU
    edges = _edges(strip.body)
    points = np.concatenate([edges[:, :2], edges[:, 2:]])
    xs = _grid_lines(np.unique(points[:, 0]).astype(np.int64), step * scale)
    ys = _grid_lines(np.unique(points[:, 1]).astype(np.int64), step * scale)

    # Sort the cells into whole and cut
    inside = _inside_cells(edges, xs, ys)
    cut = _cut_cells(edges, xs, ys)
    for i, j in cut:
        inside[j, i] = False
    rows, columns = np.nonzero(inside)
    triangles = _triangles(edges, xs, ys, cut)

    # Split each whole cell into two right triangles, which gives the five-point stencil
    x0, x1 = xs[columns], xs[columns + 1]
    y0, y1 = ys[rows], ys[rows + 1]
    lower = np.stack([np.stack([x0, y0], 1), np.stack([x1, y0], 1), np.stack([x1, y1], 1)], 1)
    upper = np.stack([np.stack([x0, y0], 1), np.stack([x1, y1], 1), np.stack([x0, y1], 1)], 1)
    triangles = np.concatenate([lower.astype(np.float64), upper.astype(np.float64), triangles])
    del lower, upper, x0, x1, y0, y1

    # Number the nodes
    keys = _keys(triangles[..., 0], triangles[..., 1]).ravel()
    unique, inverse = np.unique(keys, return_inverse=True)
    triangle_nodes = inverse.reshape(-1, 3)
    count = len(unique)
    del keys, inverse

    # Assemble the stiffness matrix, lengths in um
    matrices, areas, gradients = _p1_stiffness(triangles / scale)
    del triangles
    rows_of = np.repeat(triangle_nodes, 3, axis=1).ravel()
    columns_of = np.tile(triangle_nodes, (1, 3)).ravel()
    matrix = sparse.csr_matrix((matrices.ravel(), (rows_of, columns_of)),
                               shape=(count, count))
    matrix.eliminate_zeros()
    del matrices, rows_of, columns_of

    # Fix the terminals
    node_x = unique // SPAN - OFFSET
    node_y = unique % SPAN - OFFSET
    fixed = [np.nonzero(_on_edges(node_x, node_y, group))[0] for group in strip.terminals]
    for number, nodes in enumerate(fixed, 1):
        if len(nodes) == 0:
            raise FieldError(f"terminal {number} holds no node of the {step} um grid")

    # Check that current can flow from one terminal to the other
    labels = csgraph.connected_components(matrix, directed=False)[1]
    if labels[fixed[0][0]] != labels[fixed[1][0]]:
        raise FieldError("the strip is open between its terminals")
    floating = labels != labels[fixed[0][0]]
    if floating.any():
        raise FieldError(f"{int(floating.sum())} nodes of the body touch neither terminal")

    # Solve for the potential, 1 V at the first terminal and 0 V at the second
    potential = np.zeros(count)
    potential[fixed[0]] = 1.0
    free = np.ones(count, dtype=bool)
    free[fixed[0]] = free[fixed[1]] = False
    reduced = matrix[free][:, free].tocsc()
    potential[free] = linalg.spsolve(reduced, -matrix[free] @ potential,
                                     permc_spec="MMD_AT_PLUS_A")
    conductance = potential @ (matrix @ potential)
    if not conductance > 0 or not math.isfinite(conductance):
        raise FieldError(f"the solve gave a conductance of {conductance}")

    # Take the field in each element
    corner_potential = potential[triangle_nodes]
    field = np.hypot(np.sum(gradients[:, 0] * corner_potential, axis=1),
                     np.sum(gradients[:, 1] * corner_potential, axis=1))
    return Solution(step=step, squares=1 / conductance, nodes=count, field=field,
                    areas=areas)


def _on_edges(x: np.ndarray, y: np.ndarray, edges: list[kdb.Edge]) -> np.ndarray:
    """Nodes on any of the given straight edges."""
    found = np.zeros(len(x), dtype=bool)
    for edge in edges:
        x0, y0, x1, y1 = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
        cross = (x1 - x0) * (y - y0) - (y1 - y0) * (x - x0)
        within = ((np.minimum(x0, x1) <= x) & (x <= np.maximum(x0, x1))
                  & (np.minimum(y0, y1) <= y) & (y <= np.maximum(y0, y1)))
        found |= within & (cross == 0)
    return found


def field_squares(strip: Strip, steps: tuple[float, ...] = STEPS,
                  tolerance: float = TOLERANCE, report=print) -> Result:
    """Squares on three grids, each half the last, extrapolated to a zero step."""
    if len(steps) != 3:
        raise FieldError(f"{len(steps)} grids given, the extrapolation needs three")
    if any(not math.isclose(coarser, 2 * finer, rel_tol=1e-9)
           for coarser, finer in zip(steps, steps[1:])):
        raise FieldError(f"grid steps {steps} um do not halve, which the extrapolation needs")
    solutions = []
    for step in steps:
        solution = solve(strip, step)
        report(f"grid {step} um: {solution.nodes} nodes, {solution.squares:.4f} squares")
        solutions.append(solution)

    # Check that the two finest grids agree
    coarse, middle, fine = (s.squares for s in solutions)
    if abs(middle - fine) > tolerance:
        raise FieldError(f"the two finest grids differ by {abs(middle - fine):.4f} squares, "
                         f"more than {tolerance}")

    # Extrapolate with the order that the three grids show
    if abs(middle - fine) <= EXACT * abs(fine):
        return Result(tuple(solutions), fine, math.inf, strip.width)
    ratio = (coarse - middle) / (middle - fine)
    ratio_of_steps = 2.0
    if not ratio > 0:
        raise FieldError(f"the grids do not converge: {coarse:.5f}, {middle:.5f}, {fine:.5f}")
    order = math.log(ratio) / math.log(ratio_of_steps)
    if not ORDER_RANGE[0] <= order <= ORDER_RANGE[1]:
        raise FieldError(f"the grids converge at order {order:.2f}, outside "
                         f"{ORDER_RANGE[0]} to {ORDER_RANGE[1]}: {coarse:.5f}, "
                         f"{middle:.5f}, {fine:.5f}")
    squares = fine + (fine - middle) / (ratio_of_steps ** order - 1)
    return Result(tuple(solutions), squares, order, strip.width)


# Command line

def report_lines(result: Result, body_area: float) -> list[str]:
    """The figures of a solve, one `name = value` line each."""
    lines = [f"field_squares = {result.squares:.4f}", f"order = {result.order:.3f}"]
    for corner in CORNERS:
        lines.append(f"r_{corner}_ohm = {result.resistance(corner):.4f}")
    for corner in CORNERS:
        lines.append(f"r_{corner}_tref_ohm = {result.resistance(corner, literal_tref=True):.4f}")

    # Pulse at tt: the average over the body, and the crowding at the inner corners
    sheet = heater_cell.CARD["tt"].resistance(1, result.width)
    power = PULSE_CURRENT ** 2 * result.resistance("tt")
    finest = result.finest
    over = finest.area_over(PULSE_CURRENT, sheet, heater_cell.MAX_POWER_DENSITY)
    lines += [f"pulse_power_tt_w = {power:.4f}",
              f"power_density_tt_w_per_mm2 = {power / body_area * 1e6:.2f}",
              f"peak_current_ma_per_um = {finest.peak_current_density(PULSE_CURRENT) * 1e3:.2f}",
              f"peak_power_density_tt_w_per_mm2 = "
              f"{sheet * finest.peak_current_density(PULSE_CURRENT) ** 2 * 1e6:.1f}",
              f"area_over_paper_density_pct = {over / body_area * 100:.2f}"]
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m intratherm.analysis.field",
                                     description="Squares and resistance of a metal-2 "
                                     "resistor by a field solve of the drawn metal")
    parser.add_argument("gds", nargs="?", default="build/gds/heater.gds")
    parser.add_argument("--steps", type=float, nargs=3, default=STEPS, metavar="UM",
                        help="the three grid steps, coarsest first, each half the last")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE,
                        help="largest difference in squares between the two finest grids")
    arguments = parser.parse_args(argv)
    try:
        strip = read_strip(arguments.gds)
        body_area = strip.body.area() * tech.DBU ** 2
        print(f"{arguments.gds}: body {body_area:.1f} um2, {strip.width:.3f} um wide at the "
              f"terminals", flush=True)
        result = field_squares(strip, tuple(arguments.steps), arguments.tolerance,
                               report=lambda line: print(line, flush=True))
    except FieldError as problem:
        print(f"field: ERROR {problem}", file=sys.stderr)
        return 1
    print("\n".join(report_lines(result, body_area)))
    print(f"(local figures on the {result.finest.step} um grid; the peak grows as the grid "
          "is refined, at the inner corners)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
