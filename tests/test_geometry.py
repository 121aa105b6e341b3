"""Contact arrays."""
from __future__ import annotations

import gdstk
import pytest

from intratherm import tech
from intratherm.geometry import cut_array, cut_count

CUT = tech.LICON_W
SPACE = tech.LICON_SPACE
ENCLOSURE = tech.DIFF_ENC_LICON


@pytest.mark.parametrize("length, count", [
    (CUT - tech.GRID, 0),
    (CUT, 1),
    (2 * CUT + SPACE - tech.GRID, 1),
    (2 * CUT + SPACE, 2),
    (3 * CUT + 2 * SPACE - tech.GRID, 2),
    (3 * CUT + 2 * SPACE, 3),
    (0.0, 0),
], ids=["short_of_1", "1", "short_of_2", "2", "short_of_3", "3", "none"])
def test_cut_count_at_each_step(length, count):
    assert cut_count(length, CUT, SPACE) == count


def test_a_row_that_fits_exactly_keeps_its_last_cut():
    # 1.19 um holds exactly four cuts, which the division alone rounds down to three
    assert cut_count(CUT + 3 * (CUT + SPACE), CUT, SPACE) == 4


@pytest.mark.parametrize("width, height", [
    (CUT + 2 * ENCLOSURE - tech.GRID, 1.0),
    (1.0, CUT + 2 * ENCLOSURE - tech.GRID),
], ids=["too_narrow", "too_low"])
def test_cut_array_with_no_cut_that_fits_raises_and_draws_nothing(width, height):
    cell = gdstk.Cell("cuts")
    with pytest.raises(ValueError, match="no licon cut fits"):
        cut_array(cell, tech.LICON, (0, 0, width, height), CUT, SPACE, ENCLOSURE)
    assert cell.polygons == []


def test_cut_array_with_one_cut_that_just_fits_centres_it():
    cell = gdstk.Cell("cuts")
    side = CUT + 2 * ENCLOSURE
    assert cut_array(cell, tech.LICON, (0, 0, side, side), CUT, SPACE, ENCLOSURE) == 1
    (cut,) = cell.polygons
    (left, bottom), (right, top) = cut.bounding_box()
    assert (left, bottom, right, top) == pytest.approx(
        (ENCLOSURE, ENCLOSURE, ENCLOSURE + CUT, ENCLOSURE + CUT))
