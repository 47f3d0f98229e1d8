# ------------------------------------------------------------------
# test_refine.py : table error, refinement and off-grid gate
# ------------------------------------------------------------------
import math

import pytest

from utcorr.measure import refine
from utcorr.measure.constraint import MeasureError

DATA_SLEWS  = [10.0, 40.0, 160.0]
CLOCK_SLEWS = [5.0, 20.0, 80.0]

# constraint sized values, where the 1 ps and 2 ps floors govern
SMALL = [[8.0, 6.0, 2.0],
         [11.0, 9.0, 4.0],
         [20.0, 16.0, 10.0]]

# delay sized values, where the 2.5% and 5% parts govern
LARGE = [[100.0, 104.0, 116.0],
         [108.0, 114.0, 130.0],
         [140.0, 150.0, 180.0]]

REFINE_PCT = 2.5
REFINE_FLOOR_PS = 1.0
GATE_PCT = 5.0
GATE_FLOOR_PS = 2.0


def corner_mean(table, i, j):
    """Bilinear value at the centre of cell (i, j), where every weight is one half."""
    return (table[i][j] + table[i][j + 1] + table[i + 1][j] + table[i + 1][j + 1]) / 4


# ------------------------------------------------------------------
# Bilinear value
# ------------------------------------------------------------------

def test_bilinear_off_grid_in_both_axes():
    # data 20 ps: w1 = (20 - 10) / 30 = 1/3, clock 10 ps: w2 = (10 - 5) / 15 = 1/3
    # (2/3)(2/3) 8 + (2/3)(1/3) 6 + (1/3)(2/3) 11 + (1/3)(1/3) 9 = (32 + 12 + 22 + 9) / 9
    expected = (32 + 12 + 22 + 9) / 9
    row = refine.compare(DATA_SLEWS, CLOCK_SLEWS, {"rise/s_ind": SMALL}, "rise/s_ind",
                         20.0, 10.0, 7.5, GATE_PCT, GATE_FLOOR_PS)

    assert row.table == pytest.approx(expected, rel=1e-12)
    assert row.error == pytest.approx(expected - 7.5, rel=1e-12)
    assert row.bound == GATE_FLOOR_PS
    assert row.ratio == pytest.approx((expected - 7.5) / GATE_FLOOR_PS, rel=1e-12)
    assert not row.misses
    assert (row.name, row.x1, row.x2, row.direct) == ("rise/s_ind", 20.0, 10.0, 7.5)


def test_bilinear_in_the_last_interval():
    # data 100 ps: w1 = (100 - 40) / 120 = 1/2, clock 65 ps: w2 = (65 - 20) / 60 = 3/4
    # corners 114, 130, 150, 180
    # (1/2)(1/4) 114 + (1/2)(3/4) 130 + (1/2)(1/4) 150 + (1/2)(3/4) 180
    # = 14.25 + 48.75 + 18.75 + 67.5 = 149.25
    expected = 14.25 + 48.75 + 18.75 + 67.5
    row = refine.compare(DATA_SLEWS, CLOCK_SLEWS, {"cell_rise": LARGE}, "cell_rise",
                         100.0, 65.0, 150.0, GATE_PCT, GATE_FLOOR_PS)

    assert row.table == pytest.approx(expected, rel=1e-12)
    assert row.error == pytest.approx(expected - 150.0, rel=1e-12)
    assert row.bound == pytest.approx(GATE_PCT / 100 * 150.0, rel=1e-12)


def test_centre_pairs():
    assert refine.centre_pairs(DATA_SLEWS, CLOCK_SLEWS) == [
        ((0, 0), (10 + 40) / 2, (5 + 20) / 2),
        ((0, 1), (10 + 40) / 2, (20 + 80) / 2),
        ((1, 0), (40 + 160) / 2, (5 + 20) / 2),
        ((1, 1), (40 + 160) / 2, (20 + 80) / 2)]


# ------------------------------------------------------------------
# Refinement
# ------------------------------------------------------------------

def refine_one(table, cell, direct, name="rise/s_ind"):
    return refine.refinements(DATA_SLEWS, CLOCK_SLEWS, {name: table}, {cell: {name: direct}},
                              REFINE_PCT, REFINE_FLOOR_PS)


@pytest.mark.parametrize("sign", [1, -1])
def test_centre_just_past_the_percentage_refines(sign):
    # centre of cell (1, 0) at data 100 ps, clock 12.5 ps, where 2.5% of about 130 ps
    # is well above the 1 ps floor
    past = REFINE_PCT / 100 + 0.0001
    estimate = corner_mean(LARGE, 1, 0)
    direct = estimate / (1 + sign * past)
    add_1, add_2, rows, worst = refine_one(LARGE, (1, 0), direct, "cell_rise")

    assert (add_1, add_2) == ([(40 + 160) / 2], [(5 + 20) / 2])
    assert worst == rows[0]
    assert worst.misses
    assert abs(worst.error) / abs(direct) == pytest.approx(past, rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_centre_just_under_the_percentage_stays(sign):
    under = REFINE_PCT / 100 - 0.0001
    estimate = corner_mean(LARGE, 1, 0)
    direct = estimate / (1 + sign * under)
    add_1, add_2, rows, worst = refine_one(LARGE, (1, 0), direct, "cell_rise")

    assert (add_1, add_2) == ([], [])
    assert not worst.misses
    assert worst.ratio == pytest.approx(under / (REFINE_PCT / 100), rel=1e-9)


def test_small_centre_just_past_the_floor_refines():
    # centre of cell (0, 1) at data 25 ps, clock 50 ps: (6 + 2 + 9 + 4) / 4 = 5.25 ps,
    # whose 2.5% is 0.13 ps, so the 1 ps floor governs
    past = REFINE_FLOOR_PS + 0.001
    estimate = corner_mean(SMALL, 0, 1)
    add_1, add_2, _, worst = refine_one(SMALL, (0, 1), estimate - past)

    assert (add_1, add_2) == ([(10 + 40) / 2], [(20 + 80) / 2])
    assert worst.bound == REFINE_FLOOR_PS
    assert worst.error == pytest.approx(past, rel=1e-9)


def test_small_centre_just_under_the_floor_stays():
    # 0.999 ps against a direct 4.251 ps is 23.5%, yet inside the floor
    under = REFINE_FLOOR_PS - 0.001
    estimate = corner_mean(SMALL, 0, 1)
    add_1, add_2, _, worst = refine_one(SMALL, (0, 1), estimate - under)

    assert (add_1, add_2) == ([], [])
    assert worst.bound == REFINE_FLOOR_PS
    assert not worst.misses


def test_only_cells_that_miss_are_refined():
    tables = {"rise/s_ind": SMALL, "fall/s_ind": LARGE}
    centres = {cell: {"rise/s_ind": corner_mean(SMALL, *cell),
                      "fall/s_ind": corner_mean(LARGE, *cell)}
               for cell, _, _ in refine.centre_pairs(DATA_SLEWS, CLOCK_SLEWS)}
    centres[(1, 1)]["rise/s_ind"] -= 1.5
    add_1, add_2, rows, worst = refine.refinements(DATA_SLEWS, CLOCK_SLEWS, tables, centres,
                                                   REFINE_PCT, REFINE_FLOOR_PS)

    assert (add_1, add_2) == ([(40 + 160) / 2], [(20 + 80) / 2])
    assert len(rows) == 4 * 2
    assert (worst.name, worst.x1, worst.x2) == ("rise/s_ind", 100.0, 50.0)
    assert worst.ratio == pytest.approx(1.5 / REFINE_FLOOR_PS, rel=1e-9)


def test_midpoints_are_held_to_four_decimals():
    # (1 + 1.12345) / 2 = 1.061725
    loads = [1.0, 1.12345, 2.0]
    table = [[10.0, 11.0, 13.0], [12.0, 14.0, 17.0], [15.0, 18.0, 23.0]]
    direct = corner_mean(table, 0, 0) * 2
    add_1, add_2, _, _ = refine.refinements(DATA_SLEWS, loads, {"cell_rise": table},
                                            {(0, 0): {"cell_rise": direct}}, REFINE_PCT)
    assert (add_1, add_2) == ([25.0], [1.0617])


def test_centre_outside_the_grid_raises():
    with pytest.raises(MeasureError, match=r"centre \(2, 0\) is not a cell of a 3 by 3 grid"):
        refine_one(SMALL, (2, 0), 10.0)


def test_no_centres():
    assert refine.refinements(DATA_SLEWS, CLOCK_SLEWS, {"rise/s_ind": SMALL}, {},
                              REFINE_PCT) == ([], [], [], None)


# ------------------------------------------------------------------
# Off-grid gate
# ------------------------------------------------------------------

# data 20 ps and clock 10 ps lie one third into the first interval of each axis
GATE_SMALL = (32 + 12 + 22 + 9) / 9                      # see the bilinear test above
GATE_LARGE = (4 * 100 + 2 * 104 + 2 * 108 + 114) / 9     # same weights on LARGE


def gate_one(table, direct):
    name = "fall/h_ind"
    return refine.gate(DATA_SLEWS, CLOCK_SLEWS, {name: table}, [(20.0, 10.0, {name: direct})],
                       GATE_PCT, GATE_FLOOR_PS)


@pytest.mark.parametrize("table, direct", [
    (SMALL, GATE_SMALL - (GATE_FLOOR_PS + 0.001)),
    (SMALL, GATE_SMALL + (GATE_FLOOR_PS + 0.001)),
    (LARGE, GATE_LARGE / (1 + (GATE_PCT / 100 + 0.0001))),
    (LARGE, GATE_LARGE / (1 - (GATE_PCT / 100 + 0.0001))),
])
def test_gate_point_just_past_the_bound_fails(table, direct):
    rows, worst, problems, passed = gate_one(table, direct)

    assert not passed
    assert worst == rows[0] and worst.misses
    assert problems == [f"fall/h_ind at index_1 20, index_2 10 misses by {worst.error:+.4g} "
                        f"against a bound of {worst.bound:.4g}"]


@pytest.mark.parametrize("table, direct", [
    (SMALL, GATE_SMALL - (GATE_FLOOR_PS - 0.001)),
    (SMALL, GATE_SMALL + (GATE_FLOOR_PS - 0.001)),
    (LARGE, GATE_LARGE / (1 + (GATE_PCT / 100 - 0.0001))),
    (LARGE, GATE_LARGE / (1 - (GATE_PCT / 100 - 0.0001))),
])
def test_gate_point_just_under_the_bound_passes(table, direct):
    rows, worst, problems, passed = gate_one(table, direct)

    assert passed
    assert problems == []
    assert worst == rows[0] and not worst.misses


def test_gate_bound_parts():
    # 5% of 8.3 ps is 0.42 ps, so the 2 ps floor governs, and 5% of 104 ps is 5.2 ps
    assert gate_one(SMALL, GATE_SMALL)[1].bound == GATE_FLOOR_PS
    assert gate_one(LARGE, GATE_LARGE)[1].bound == pytest.approx(GATE_PCT / 100 * GATE_LARGE)


@pytest.mark.parametrize("data_slew, clock_slew", [(40.0, 10.0), (20.0, 20.0), (10.0, 10.0),
                                                   (20.0, 80.0), (40.0, 20.0)])
def test_gate_point_on_a_written_index_fails(data_slew, clock_slew):
    # the table entry itself, which no table can miss
    name = "rise/s_ind"
    direct = refine.compare(DATA_SLEWS, CLOCK_SLEWS, {name: SMALL}, name, data_slew, clock_slew,
                            1.0, GATE_PCT, GATE_FLOOR_PS).table
    rows, worst, problems, passed = refine.gate(
        DATA_SLEWS, CLOCK_SLEWS, {name: SMALL}, [(20.0, 10.0, {name: GATE_SMALL}),
                                                 (data_slew, clock_slew, {name: direct})],
        GATE_PCT, GATE_FLOOR_PS)

    assert not passed
    assert problems == [f"gate point index_1 {data_slew:g}, index_2 {clock_slew:g} lies on a "
                        "written index"]
    assert [(row.x1, row.x2) for row in rows] == [(20.0, 10.0)]


def test_gate_point_on_a_refined_index_fails():
    # 25 ps, the midpoint of the first data interval, once the refinement has added it
    data_slews = sorted(DATA_SLEWS + [(10 + 40) / 2])
    table = [SMALL[0], [9.5, 7.5, 3.0], SMALL[1], SMALL[2]]
    _, _, problems, passed = refine.gate(data_slews, CLOCK_SLEWS, {"rise/s_ind": table},
                                         [(25.0, 10.0, {"rise/s_ind": 8.5})],
                                         GATE_PCT, GATE_FLOOR_PS)
    assert not passed
    assert problems == ["gate point index_1 25, index_2 10 lies on a written index"]


@pytest.mark.parametrize("data_slew, clock_slew", [(200.0, 10.0), (20.0, 2.0), (5.0, 100.0)])
def test_gate_point_outside_the_grid_fails(data_slew, clock_slew):
    rows, worst, problems, passed = refine.gate(
        DATA_SLEWS, CLOCK_SLEWS, {"rise/s_ind": SMALL},
        [(data_slew, clock_slew, {"rise/s_ind": 10.0})], GATE_PCT, GATE_FLOOR_PS)

    assert not passed
    assert (rows, worst) == ([], None)
    assert problems == [f"gate point index_1 {data_slew:g}, index_2 {clock_slew:g} lies "
                        "outside the grid"]


def test_gate_without_points_fails():
    assert refine.gate(DATA_SLEWS, CLOCK_SLEWS, {"rise/s_ind": SMALL}, [], GATE_PCT,
                       GATE_FLOOR_PS) == ([], None, ["gate has no points"], False)


def test_gate_names_its_axes():
    _, _, problems, _ = refine.gate(DATA_SLEWS, CLOCK_SLEWS, {"rise/s_ind": SMALL},
                                    [(40.0, 10.0, {"rise/s_ind": 11.0})], GATE_PCT,
                                    GATE_FLOOR_PS, axes=("data {:g} ps", "clock {:g} ps"))
    assert problems == ["gate point data 40 ps, clock 10 ps lies on a written index"]


# ------------------------------------------------------------------
# Worst row
# ------------------------------------------------------------------

# Centre values are exact in binary, so the errors below are exact and ratios can tie.
CENTRE_00 = {"rise/s_ind": corner_mean(SMALL, 0, 0), "fall/s_ind": corner_mean(LARGE, 0, 0)}


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_of_unequal_errors(reverse):
    # 1.5 ps against the 2 ps floor at data 25 ps, clock 12.5 ps outweighs 2.5 ps against
    # 5% of 141 ps at data 100 ps, clock 50 ps
    points = [(25.0, 12.5, {"rise/s_ind": CENTRE_00["rise/s_ind"] - 1.5,
                            "fall/s_ind": CENTRE_00["fall/s_ind"]}),
              (100.0, 50.0, {"rise/s_ind": corner_mean(SMALL, 1, 1),
                             "fall/s_ind": corner_mean(LARGE, 1, 1) - 2.5})]
    if reverse:
        points.reverse()
    rows, worst, _, passed = refine.gate(DATA_SLEWS, CLOCK_SLEWS,
                                         {"rise/s_ind": SMALL, "fall/s_ind": LARGE},
                                         points, GATE_PCT, GATE_FLOOR_PS)

    assert passed
    assert (worst.name, worst.x1, worst.x2) == ("rise/s_ind", 25.0, 12.5)
    assert worst.ratio == 1.5 / GATE_FLOOR_PS
    assert refine.worst(rows) == refine.worst(reversed(rows)) == worst


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_of_tied_errors_takes_the_first_name(reverse):
    tables = {"rise/s_ind": SMALL, "fall/s_ind": SMALL}
    direct = {"rise/s_ind": CENTRE_00["rise/s_ind"] + 1.0,
              "fall/s_ind": CENTRE_00["rise/s_ind"] - 1.0}
    rows = [refine.compare(DATA_SLEWS, CLOCK_SLEWS, tables, name, 25.0, 12.5, direct[name],
                           GATE_PCT, GATE_FLOOR_PS)
            for name in (reversed(tables) if reverse else tables)]

    assert rows[0].ratio == rows[1].ratio == 1.0 / GATE_FLOOR_PS
    assert refine.worst(rows).name == "fall/s_ind"


def test_worst_of_no_rows():
    assert refine.worst([]) is None


# ------------------------------------------------------------------
# Values that cannot be compared
# ------------------------------------------------------------------

@pytest.mark.parametrize("value", [None, "8.5", True, math.nan, math.inf, -math.inf])
def test_direct_value_that_is_not_a_number_raises(value):
    with pytest.raises(MeasureError, match=r"direct value of rise/s_ind at index_1 25, "
                                           r"index_2 12.5 gave"):
        refine_one(SMALL, (0, 0), value)


def test_missing_direct_value_raises():
    with pytest.raises(MeasureError, match=r"fall/s_ind at index_1 25, index_2 12.5 gave None"):
        refine.refinements(DATA_SLEWS, CLOCK_SLEWS, {"rise/s_ind": SMALL, "fall/s_ind": SMALL},
                           {(0, 0): {"rise/s_ind": 8.5}}, REFINE_PCT, REFINE_FLOOR_PS)


def test_direct_value_without_a_table_raises():
    with pytest.raises(MeasureError, match=r"fall/s_ind at index_1 20, index_2 10 has no "
                                           r"written table"):
        refine.gate(DATA_SLEWS, CLOCK_SLEWS, {"rise/s_ind": SMALL},
                    [(20.0, 10.0, {"rise/s_ind": GATE_SMALL, "fall/s_ind": GATE_SMALL})],
                    GATE_PCT, GATE_FLOOR_PS)


@pytest.mark.parametrize("value", [math.nan, math.inf, None])
def test_table_value_that_is_not_a_number_raises(value):
    table = [list(row) for row in SMALL]
    table[1][0] = value
    with pytest.raises(MeasureError, match=r"table fall/h_ind at index_1 20, index_2 10: "
                                           r"values\[1\]\[0\]"):
        gate_one(table, GATE_SMALL)


def test_zero_bound_raises():
    with pytest.raises(MeasureError, match=r"rise/s_ind at index_1 25, index_2 12.5 has a "
                                           r"zero bound"):
        refine.refinements(DATA_SLEWS, CLOCK_SLEWS, {"rise/s_ind": SMALL},
                           {(0, 0): {"rise/s_ind": 0.0}}, REFINE_PCT)
