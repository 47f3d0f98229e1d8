# ------------------------------------------------------------------
# test_lookup.py : bilinear lookup and linear extrapolation
# ------------------------------------------------------------------
import math

import pytest

from utcorr.views.lookup import TableError, lookup, lookup_1d

INDEX_1 = [10.0, 20.0, 40.0]
INDEX_2 = [1.0, 3.0, 7.0]
VALUES = [[1.0, 2.0, 6.0],
          [3.0, 5.0, 11.0],
          [8.0, 13.0, 25.0]]


# ------------------------------------------------------------------
# Two axes
# ------------------------------------------------------------------

def test_grid_points_and_orientation():
    assert lookup(INDEX_1, INDEX_2, VALUES, 20.0, 3.0) == pytest.approx(5.0)
    assert lookup(INDEX_1, INDEX_2, VALUES, 40.0, 7.0) == pytest.approx(25.0)
    # values[i][j], i over index_1
    assert lookup(INDEX_1, INDEX_2, VALUES, 10.0, 7.0) == pytest.approx(6.0)
    assert lookup(INDEX_1, INDEX_2, VALUES, 40.0, 1.0) == pytest.approx(8.0)


def test_off_grid_in_first_cell():
    # w1 = (12.5 - 10) / 10 = 0.25, w2 = (1.5 - 1) / 2 = 0.25
    # 0.75*0.75*1 + 0.75*0.25*2 + 0.25*0.75*3 + 0.25*0.25*5
    # = 0.5625 + 0.375 + 0.5625 + 0.3125 = 1.8125
    assert lookup(INDEX_1, INDEX_2, VALUES, 12.5, 1.5) == pytest.approx(1.8125)


def test_last_interval_both_axes():
    # corners (20,3)=5, (20,7)=11, (40,3)=13, (40,7)=25
    # w1 = (30 - 20) / 20 = 0.5, w2 = (6 - 3) / 4 = 0.75
    # 0.5*0.25*5 + 0.5*0.75*11 + 0.5*0.25*13 + 0.5*0.75*25
    # = 0.625 + 4.125 + 1.625 + 9.375 = 15.75
    assert lookup(INDEX_1, INDEX_2, VALUES, 30.0, 6.0) == pytest.approx(15.75)


def test_beyond_last_point_both_axes():
    # last interval, w1 = (50 - 20) / 20 = 1.5, w2 = (9 - 3) / 4 = 1.5
    # (-0.5)(-0.5)*5 + (-0.5)(1.5)*11 + (1.5)(-0.5)*13 + (1.5)(1.5)*25
    # = 1.25 - 8.25 - 9.75 + 56.25 = 39.5
    assert lookup(INDEX_1, INDEX_2, VALUES, 50.0, 9.0) == pytest.approx(39.5)


def test_below_first_point_both_axes():
    # first interval, w1 = (5 - 10) / 10 = -0.5, w2 = (0 - 1) / 2 = -0.5
    # (1.5)(1.5)*1 + (1.5)(-0.5)*2 + (-0.5)(1.5)*3 + (-0.5)(-0.5)*5
    # = 2.25 - 1.5 - 2.25 + 1.25 = -0.25
    assert lookup(INDEX_1, INDEX_2, VALUES, 5.0, 0.0) == pytest.approx(-0.25)


def test_beyond_one_axis_inside_the_other():
    # corners (20,1)=3, (20,3)=5, (40,1)=8, (40,3)=13
    # w1 = (60 - 20) / 20 = 2.0, w2 = (2 - 1) / 2 = 0.5
    # (-1)(0.5)*3 + (-1)(0.5)*5 + (2)(0.5)*8 + (2)(0.5)*13
    # = -1.5 - 2.5 + 8 + 13 = 17
    assert lookup(INDEX_1, INDEX_2, VALUES, 60.0, 2.0) == pytest.approx(17.0)


def test_single_point_table_is_constant():
    assert lookup([40.0], [2.0], [[7.5]], 5.0, 90.0) == 7.5


# ------------------------------------------------------------------
# One axis
# ------------------------------------------------------------------

def test_lookup_1d():
    index = [10.0, 20.0, 40.0]
    values = [4.0, 9.0, 1.0]
    # 4 + 0.5 * (9 - 4) = 6.5
    assert lookup_1d(index, values, 15.0) == pytest.approx(6.5)
    # last interval, 9 + 0.5 * (1 - 9) = 5
    assert lookup_1d(index, values, 30.0) == pytest.approx(5.0)
    # beyond, w = (50 - 20) / 20 = 1.5, 9 + 1.5 * (1 - 9) = -3
    assert lookup_1d(index, values, 50.0) == pytest.approx(-3.0)
    # below, w = (0 - 10) / 10 = -1, 4 - 1 * (9 - 4) = -1
    assert lookup_1d(index, values, 0.0) == pytest.approx(-1.0)
    assert lookup_1d([40.0], [4.0], 99.0) == 4.0


# ------------------------------------------------------------------
# Bad tables
# ------------------------------------------------------------------

@pytest.mark.parametrize("index_1, index_2, values, message", [
    (INDEX_1, INDEX_2, VALUES[:2], "rows"),
    (INDEX_1, INDEX_2, [VALUES[0], VALUES[1][:2], VALUES[2]], "row 1"),
    ([10.0, 10.0, 40.0], INDEX_2, VALUES, "strictly increasing"),
    (INDEX_1, [1.0, 7.0, 3.0], VALUES, "strictly increasing"),
    ([10.0], INDEX_2, [VALUES[0]], "at least 2 points"),
    (INDEX_1, [1.0], [[1.0], [3.0], [8.0]], "at least 2 points"),
    ([], INDEX_2, [], "empty"),
    (INDEX_1, INDEX_2, [VALUES[0], [3.0, math.nan, 11.0], VALUES[2]], "not finite"),
    (INDEX_1, [1.0, "3", 7.0], VALUES, "not a number"),
])
def test_bad_table_raises(index_1, index_2, values, message):
    with pytest.raises(TableError, match=message):
        lookup(index_1, index_2, values, 15.0, 2.0)


def test_bad_point_raises():
    with pytest.raises(TableError, match="x2"):
        lookup(INDEX_1, INDEX_2, VALUES, 15.0, math.inf)


def test_bad_1d_table_raises():
    with pytest.raises(TableError, match="2 index points"):
        lookup_1d([10.0, 20.0], [1.0, 2.0, 3.0], 15.0)
    with pytest.raises(TableError, match="strictly increasing"):
        lookup_1d([20.0, 10.0], [1.0, 2.0], 15.0)
    with pytest.raises(TableError, match="empty"):
        lookup_1d([], [], 15.0)
