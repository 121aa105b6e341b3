"""Closed guard-ring check."""
from __future__ import annotations

import random
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from intratherm.checks.ring import RingCheckError, check_ring
from intratherm.tech import GRID, PNPID, PSDM, SDM_ENC_DIFF, TAP

REPO = Path(__file__).resolve().parents[1]

PITCH = 2.0                 # unit pitch
STRIP = 0.33                # collector strip width, well over difftap.1
MARKER = 1.0                # pnp marker side, inside the hole of its mesh cell

# Kit-style markers over the collector ring: the kit's cells stop one grid step inside
# its outer edge, and the check allows up to the edge.
MARKER_OVER_RING = PITCH + STRIP - 2 * GRID
MARKER_TO_RING_EDGE = PITCH + STRIP
MARKER_PAST_RING_EDGE = PITCH + STRIP + 2 * GRID


def new_array(marker: float = MARKER) -> tuple[gdstk.Library, gdstk.Cell, gdstk.Cell]:
    library = gdstk.Library()
    unit = library.new_cell("pnp_unit")
    unit.add(gdstk.rectangle((-marker / 2, -marker / 2), (marker / 2, marker / 2), *PNPID.pair))
    return library, library.new_cell("pnp_array"), unit


def place_units(top: gdstk.Cell, unit: gdstk.Cell, origin: tuple[float, float],
                columns: int, rows: int) -> None:
    """An array reference of the unit, so that the check must flatten.

    Unit (i, j) has its centre at ((i + 0.5) PITCH, (j + 0.5) PITCH) from the origin.
    """
    x0, y0 = origin
    top.add(gdstk.Reference(unit, (x0 + PITCH / 2, y0 + PITCH / 2),
                            columns=columns, rows=rows, spacing=(PITCH, PITCH)))


def mesh(origin: tuple[float, float], columns: int, rows: int,
         outer: bool = True) -> list[gdstk.Polygon]:
    """Tap strips on multiples of PITCH from the origin, without the outer loop if asked."""
    x0, y0 = origin
    width, height = columns * PITCH, rows * PITCH
    reach = STRIP / 2 if outer else -STRIP / 2
    columns_drawn = range(columns + 1) if outer else range(1, columns)
    rows_drawn = range(rows + 1) if outer else range(1, rows)
    strips = [gdstk.rectangle((x0 + k * PITCH - STRIP / 2, y0 - reach),
                              (x0 + k * PITCH + STRIP / 2, y0 + height + reach), *TAP.pair)
              for k in columns_drawn]
    strips += [gdstk.rectangle((x0 - reach, y0 + k * PITCH - STRIP / 2),
                               (x0 + width + reach, y0 + k * PITCH + STRIP / 2), *TAP.pair)
               for k in rows_drawn]
    return strips


def save(library: gdstk.Library, top: gdstk.Cell, path: Path, omit=None) -> Path:
    """Cover the drawing with psdm and write it, leaving out one layer if asked."""
    (left, bottom), (right, top_edge) = top.bounding_box()
    top.add(gdstk.rectangle((left - SDM_ENC_DIFF, bottom - SDM_ENC_DIFF),
                            (right + SDM_ENC_DIFF, top_edge + SDM_ENC_DIFF), *PSDM.pair))
    if omit is not None:
        for cell in library.cells:
            cell.filter([omit.pair])
    library.write_gds(path)
    return path


def closed_array(path: Path, marker: float = MARKER, omit=None) -> Path:
    library, top, unit = new_array(marker)
    place_units(top, unit, (0, 0), 3, 3)
    top.add(*mesh((0, 0), 3, 3))
    return save(library, top, path, omit)


@pytest.mark.parametrize("marker", [MARKER, MARKER_OVER_RING], ids=["inside", "over_ring"])
def test_closed_ring_around_3x3_passes(tmp_path, marker):
    result = check_ring(closed_array(tmp_path / "closed.gds", marker))
    assert (result.ok, result.enclosed, result.total) == (True, 9, 9)
    assert result.message == "guard ring closed around 9 of 9 PNPs"


@pytest.mark.parametrize("marker", [MARKER, MARKER_OVER_RING], ids=["inside", "over_ring"])
def test_gap_of_one_grid_step_fails_and_names_the_unit_beside_it(tmp_path, marker):
    library, top, unit = new_array(marker)
    place_units(top, unit, (0, 0), 3, 3)
    # Cut the left outer strip beside unit (0, 1), whose centre is (1, 3).
    gap = gdstk.rectangle((-PITCH / 2, 3.0), (PITCH / 2, 3.0 + GRID))
    top.add(*gdstk.boolean(mesh((0, 0), 3, 3), gap, "not",
                           layer=TAP.layer, datatype=TAP.datatype))
    result = check_ring(save(library, top, tmp_path / "gap.gds"))
    assert (result.ok, result.enclosed, result.total) == (False, 8, 9)
    assert result.message == "guard ring does not enclose 1 of 9 PNPs: (1.000, 3.000)"


@pytest.mark.parametrize("marker", [MARKER, MARKER_OVER_RING], ids=["inside", "over_ring"])
def test_gap_in_an_inner_strip_fails_and_names_both_units_beside_it(tmp_path, marker):
    library, top, unit = new_array(marker)
    place_units(top, unit, (0, 0), 3, 3)

    # Cut the strip between units (0, 1) and (1, 1), centres (1, 3) and (3, 3)
    gap = gdstk.rectangle((PITCH - PITCH / 4, 3.0), (PITCH + PITCH / 4, 3.0 + GRID))
    top.add(*gdstk.boolean(mesh((0, 0), 3, 3), gap, "not",
                           layer=TAP.layer, datatype=TAP.datatype))
    result = check_ring(save(library, top, tmp_path / "inner_gap.gds"))
    assert (result.ok, result.enclosed, result.total) == (False, 7, 9)
    assert result.message == ("collector strips do not close around 2 of 9 PNPs: "
                              "(1.000, 3.000) (3.000, 3.000)")


@pytest.mark.parametrize("own_rings", [True, False], ids=["own_rings", "shared_hole"])
def test_units_inside_a_separate_guard_ring_need_rings_of_their_own(tmp_path, own_rings):
    library, top, unit = new_array()
    for origin in ((0, 0), (PITCH + 1.0, 0)):
        place_units(top, unit, origin, 1, 1)
        if own_rings:
            top.add(*mesh(origin, 1, 1))

    # Draw a guard ring clear of both units
    left, bottom, right, top_edge = -1.5, -1.5, 2 * PITCH + 2.5, PITCH + 1.5
    outer = gdstk.rectangle((left, bottom), (right, top_edge))
    inner = gdstk.rectangle((left + STRIP, bottom + STRIP), (right - STRIP, top_edge - STRIP))
    top.add(*gdstk.boolean(outer, inner, "not", layer=TAP.layer, datatype=TAP.datatype))

    result = check_ring(save(library, top, tmp_path / "separate_guard.gds"))
    if own_rings:
        assert (result.ok, result.message) == (True, "guard ring closed around 2 of 2 PNPs")
    else:
        assert not result.ok
        assert result.message == ("collector strips do not close around 2 of 2 PNPs: "
                                  "(1.000, 1.000) (4.000, 1.000)")


def test_marker_up_to_the_ring_edge_passes(tmp_path):
    result = check_ring(closed_array(tmp_path / "to_edge.gds", MARKER_TO_RING_EDGE))
    assert (result.ok, result.enclosed, result.total) == (True, 9, 9)


def test_marker_one_grid_step_past_the_ring_edge_fails(tmp_path):
    result = check_ring(closed_array(tmp_path / "past_edge.gds", MARKER_PAST_RING_EDGE))
    assert (result.ok, result.enclosed, result.total) == (False, 0, 9)
    assert result.message.startswith("guard ring does not enclose 9 of 9 PNPs: ")


def test_outer_ring_removed_fails(tmp_path):
    library, top, unit = new_array()
    place_units(top, unit, (0, 0), 3, 3)
    top.add(*mesh((0, 0), 3, 3, outer=False))
    result = check_ring(save(library, top, tmp_path / "no_outer.gds"))
    # Only the centre unit keeps a hole of its own.
    assert (result.ok, result.enclosed) == (False, 1)
    assert result.message.startswith("guard ring does not enclose 8 of 9 PNPs: ")
    assert "(3.000, 3.000)" not in result.message


def test_ring_closed_only_at_a_corner_fails(tmp_path):
    library, top, unit = new_array()
    place_units(top, unit, (0, 0), 1, 1)
    half = STRIP / 2
    top.add(gdstk.rectangle((-half, -half), (PITCH + half, half), *TAP.pair),
            gdstk.rectangle((-half, -half), (half, PITCH + half), *TAP.pair),
            # Top and right strips meet at the single point (PITCH - half, PITCH - half).
            gdstk.rectangle((-half, PITCH - half), (PITCH - half, PITCH + half), *TAP.pair),
            gdstk.rectangle((PITCH - half, -half), (PITCH + half, PITCH - half), *TAP.pair))
    result = check_ring(save(library, top, tmp_path / "corner.gds"))
    assert result.message == "guard ring does not enclose 1 of 1 PNPs: (1.000, 1.000)"


def test_unit_outside_the_ring_fails_and_is_named(tmp_path):
    library, top, unit = new_array()
    place_units(top, unit, (0, 0), 3, 3)
    place_units(top, unit, (3 * PITCH + 1.0, PITCH), 1, 1)
    top.add(*mesh((0, 0), 3, 3))
    result = check_ring(save(library, top, tmp_path / "stray.gds"))
    assert (result.ok, result.enclosed, result.total) == (False, 9, 10)
    assert result.message == "guard ring does not enclose 1 of 10 PNPs: (8.000, 3.000)"


@pytest.mark.parametrize("left_columns, right_columns", [(2, 1), (1, 2)])
def test_two_separate_rings_fail_naming_the_smaller(tmp_path, left_columns, right_columns):
    library, top, unit = new_array()
    right_x0 = left_columns * PITCH + 1.0
    for x0, columns in ((0, left_columns), (right_x0, right_columns)):
        place_units(top, unit, (x0, 0), columns, 3)
        top.add(*mesh((x0, 0), columns, 3))
    result = check_ring(save(library, top, tmp_path / "two_rings.gds"))
    loose_x = PITCH / 2 if left_columns == 1 else right_x0 + PITCH / 2
    assert (result.ok, result.enclosed, result.total) == (False, 6, 9)
    assert result.message == ("guard ring does not enclose 3 of 9 PNPs: "
                              + " ".join(f"({loose_x:.3f}, {y:.3f})" for y in (1, 3, 5)))


@pytest.mark.parametrize("offset", [(3 * PITCH, 0), (0, 4 * PITCH)], ids=["beside", "above"])
@pytest.mark.parametrize("second_drawn_first", [False, True], ids=["in_order", "reversed"])
def test_two_equal_rings_fail_naming_the_upper_right_one(tmp_path, offset, second_drawn_first):
    library, top, unit = new_array()
    origins = [(0, 0), offset]
    if second_drawn_first:
        origins.reverse()
    for origin in origins:
        place_units(top, unit, origin, 2, 2)
        top.add(*mesh(origin, 2, 2))
    result = check_ring(save(library, top, tmp_path / "equal_rings.gds"))
    assert (result.ok, result.enclosed, result.total) == (False, 4, 8)

    # The tie goes to the leftmost ring, then the lowest
    x0, y0 = offset
    loose = sorted((x0 + x, y0 + y) for x in (1, 3) for y in (1, 3))
    assert result.message == ("guard ring does not enclose 4 of 8 PNPs: "
                              + " ".join(f"({x:.3f}, {y:.3f})" for x, y in loose))


def test_no_p_tap_fails(tmp_path):
    library, top, unit = new_array()
    place_units(top, unit, (0, 0), 3, 3)
    top.add(*mesh((0, 0), 3, 3))
    library.new_cell("far").add(gdstk.rectangle((50, 50), (51, 51), *PSDM.pair))
    top.add(gdstk.Reference(library["far"]))
    library.write_gds(tmp_path / "nwell_tap.gds")
    result = check_ring(tmp_path / "nwell_tap.gds")
    assert (result.ok, result.enclosed) == (False, 0)
    assert "does not enclose 9 of 9 PNPs" in result.message
    assert result.message.endswith("no p+ tap: tap (65/44) AND psdm (94/20) is empty")


def test_missing_file_raises(tmp_path):
    with pytest.raises(RingCheckError, match="GDS file not found"):
        check_ring(tmp_path / "absent.gds")


def test_garbled_file_raises(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(random.Random(130).randbytes(4096))
    with pytest.raises(RingCheckError, match="is not a GDS file"):
        check_ring(garbled)


def test_truncated_gds_raises(tmp_path):
    whole = closed_array(tmp_path / "whole.gds").read_bytes()
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(whole[: len(whole) // 2])
    with pytest.raises(RingCheckError, match="could not be read as GDS"):
        check_ring(truncated)


@pytest.mark.parametrize("layer", [TAP, PSDM, PNPID], ids=lambda layer: layer.name)
def test_missing_layer_raises_naming_it(tmp_path, layer):
    path = closed_array(tmp_path / "missing.gds", omit=layer)
    expected = rf"layer {layer.name} \({layer.layer}/{layer.datatype}\) has no shape"
    with pytest.raises(RingCheckError, match=expected):
        check_ring(path)


def test_cell_choice_errors(tmp_path):
    path = closed_array(tmp_path / "closed.gds")
    with pytest.raises(RingCheckError, match="cell 'absent' is not in the layout"):
        check_ring(path, "absent")
    library = gdstk.read_gds(path)
    library.new_cell("spare").add(gdstk.rectangle((0, 0), (1, 1), *TAP.pair))
    library.write_gds(tmp_path / "two_tops.gds")
    with pytest.raises(RingCheckError, match=r"2 top cells \(pnp_array, spare\)"):
        check_ring(tmp_path / "two_tops.gds")
    assert check_ring(tmp_path / "two_tops.gds", "pnp_array").ok


def run_cli(*args) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "intratherm.checks.ring", *map(str, args)],
                          cwd=REPO, capture_output=True, text=True, timeout=60)


def test_cli_exit_codes_and_words(tmp_path):
    closed = closed_array(tmp_path / "closed.gds")
    passed = run_cli(closed, "--cell", "pnp_array")
    assert (passed.returncode, passed.stdout) == (0, "ring: PASS guard ring closed around 9 of 9 PNPs\n")

    library, top, unit = new_array()
    place_units(top, unit, (0, 0), 3, 3)
    top.add(*mesh((0, 0), 3, 3, outer=False))
    failed = run_cli(save(library, top, tmp_path / "no_outer.gds"))
    assert failed.returncode == 1
    assert failed.stdout.startswith("ring: FAIL guard ring does not enclose 8 of 9 PNPs: (1.000, 1.000)")

    errored = run_cli(tmp_path / "absent.gds")
    assert errored.returncode == 2
    assert errored.stdout.startswith("ring: ERROR GDS file not found")
