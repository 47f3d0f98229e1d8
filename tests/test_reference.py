# ------------------------------------------------------------------
# test_reference.py : own tables against the kit's and ngspice
# ------------------------------------------------------------------
import copy
import json
import re
import shutil
from pathlib import Path

import numpy as np
import pytest
from matplotlib import image

from utcorr.report import reference
from utcorr.report.inputs import ReportError

TESTS   = Path(__file__).parent
SMALL   = TESTS / "cases" / "reference_small.csv"
TABLE   = TESTS / "fixtures" / "signoff_reference_tt_min.csv"
REPORT  = TESTS / "fixtures" / "signoff_report_arcs_min.json"
CELL    = "DFFHQNx2_ASAP7_75t_R"
FIGURE  = "kit_median_error_tt_constraints_pct"
PNG     = b"\x89PNG\r\n\x1a\n"

SMALL_REPORT = {
    "figures": {FIGURE: {"value": 21.5}},
    "checks": {"arcs": {"items": [
        {"name": f"{CELL}/tt/leakage/mean"},
        {"name": f"{CELL}/tt/delay/CLK-QN/rise", "table_ps": 100.0, "ngspice_ps": [99.4, 99.7]},
        {"name": f"{CELL}/tt/slew/CLK-QN/rise", "table_ps": 40.0, "ngspice_ps": [40.5, 40.5]},
        {"name": f"{CELL}/tt/slew/CLK-QN/fall", "table_ps": 30.0, "ngspice_ps": [29.0, 29.0]},
        {"name": f"{CELL}/ss/delay/CLK-QN/rise", "table_ps": 150.0,
         "ngspice_ps": [140.0, 140.0]},
    ]}},
}


@pytest.fixture
def small_report():
    return copy.deepcopy(SMALL_REPORT)


@pytest.fixture(scope="module")
def small(tmp_path_factory):
    return reference.compare(SMALL, copy.deepcopy(SMALL_REPORT), "tt",
                             tmp_path_factory.mktemp("small"))


def table_with(tmp_path, lines, name="reference_case.csv"):
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


def changed(tmp_path, number, text):
    """The small table with one line replaced."""
    lines = SMALL.read_text().splitlines()
    lines[number - 1] = text
    return table_with(tmp_path, lines)


def refused(tmp_path, path, report, message):
    out = tmp_path / "out"
    with pytest.raises(ReportError, match=message) as caught:
        reference.compare(path, report, "tt", out)
    assert not out.exists()
    return str(caught.value)


def values(comparison):
    return dict(line.split(" = ", 1) for line in comparison.lines)


# ------------------------------------------------------------------
# Small table by hand
# ------------------------------------------------------------------

def test_small_table_by_hand(small):
    # constraints, own minus kit: rise +2.2, -0.6, -2.7 and fall +0.8, +3.1, +3.9
    # |error| sorted 0.6 0.8 2.2 2.7 3.1 3.9, median (2.2 + 2.7) / 2 = 2.45 ps
    # delay +1.5, +3.0, -0.5, |error| sorted 0.5 1.5 3.0, median 1.5 ps
    # slew +0.8, +1.0, -1.5, +2.0, |error| sorted 0.8 1.0 1.5 2.0, median 1.25 ps
    # ngspice delay 100.0 - 99.4 = +0.6 (further than 100.0 - 99.7 = +0.3), the ss item apart
    # ngspice slew 40.0 - 40.5 = -0.5 and 30.0 - 29.0 = +1.0, median 0.75 ps
    assert small.lines == [
        "reference.tt.constraints.median_error_pct = 21.50 (signoff figure "
        "kit_median_error_tt_constraints_pct)",
        "reference.tt.constraints.median_error_ps = 2.450 over 6 entries, own minus kit",
        "reference.tt.constraints.histogram = reference_tt_constraints.png",
        "reference.tt.delay.median_error_ps = 1.500 over 3 entries, own minus kit",
        "reference.tt.slew.median_error_ps = 1.250 over 4 entries, own minus kit",
        "reference.tt.delay.ngspice_median_error_ps = 0.600 over 1 entry, table minus ngspice",
        "reference.tt.slew.ngspice_median_error_ps = 0.750 over 2 entries, table minus ngspice",
        "reference.tt.delay_slew.histogram = reference_tt_delay_slew.png",
    ]


def test_small_table_signs(small):
    assert sorted(small.errors["rise_constraint"]) == pytest.approx([-2.7, -0.6, 2.2])
    assert sorted(small.errors["fall_constraint"]) == pytest.approx([0.8, 3.1, 3.9])
    assert small.errors["ngspice_delay"] == pytest.approx([0.6])

    # bin k holds -10 + 0.5 k to -10 + 0.5 (k + 1) ps, so -2.7 falls in bin 14 and +2.2 in 24
    assert list(np.flatnonzero(small.counts["rise_constraint"])) == [14, 18, 24]
    assert list(np.flatnonzero(small.counts["fall_constraint"])) == [21, 26, 27]


def test_row_order(tmp_path, small_report):
    lines = SMALL.read_text().splitlines()
    reverse = table_with(tmp_path, lines[:1] + lines[:0:-1])
    small_report_reversed = copy.deepcopy(small_report)
    small_report_reversed["checks"]["arcs"]["items"].reverse()

    forward = reference.compare(SMALL, small_report, "tt", tmp_path / "forward")
    backward = reference.compare(reverse, small_report_reversed, "tt", tmp_path / "backward")
    assert backward.lines == forward.lines
    for series, counts in forward.counts.items():
        assert list(backward.counts[series]) == list(counts)


# ------------------------------------------------------------------
# Fixture from signoff
# ------------------------------------------------------------------

def test_fixture_from_signoff(tmp_path):
    comparison = reference.compare(TABLE, json.loads(REPORT.read_text()), "tt", tmp_path)

    # the 50th and 51st of the 100 sorted |own - kit| are setup fall 0 2
    # (-7.1259 + 8.59005 = 1.46415) and setup rise 2 3 (5.0936 - 6.60486 = -1.51126),
    # median (1.46415 + 1.51126) / 2 = 1.48771 ps
    # ngspice delay +0.1608, -0.4526, +0.1127, -0.6963, median (0.1608 + 0.4526) / 2 = 0.3067 ps
    # ngspice slew -0.2035, -0.2010, -0.1663, -0.4012, median (0.2010 + 0.2035) / 2 = 0.2023 ps
    found = values(comparison)
    assert found["reference.tt.constraints.median_error_pct"] == \
        "14.99 (signoff figure kit_median_error_tt_constraints_pct)"
    assert found["reference.tt.constraints.median_error_ps"] == \
        "1.488 over 100 entries, own minus kit"
    assert found["reference.tt.delay.median_error_ps"].endswith(" over 20 entries, own minus kit")
    assert found["reference.tt.slew.median_error_ps"].endswith(" over 20 entries, own minus kit")
    assert found["reference.tt.delay.ngspice_median_error_ps"] == \
        "0.307 over 4 entries, table minus ngspice"
    assert found["reference.tt.slew.ngspice_median_error_ps"] == \
        "0.202 over 4 entries, table minus ngspice"


# ------------------------------------------------------------------
# Pictures and counts
# ------------------------------------------------------------------

def test_pictures_written(tmp_path):
    comparison = reference.compare(TABLE, json.loads(REPORT.read_text()), "tt", tmp_path)
    for name, shape in (("reference_tt_constraints.png", (450, 700)),
                        ("reference_tt_delay_slew.png", (700, 700))):
        path = tmp_path / name
        assert path.read_bytes().startswith(PNG)
        assert image.imread(path).shape[:2] == shape

    # 25 entries in each of the 2 setup and 2 hold tables, 10 in each delay and slew table
    entries = {"rise_constraint": 50, "fall_constraint": 50, "delay": 20, "slew": 20,
               "ngspice_delay": 4, "ngspice_slew": 4}
    for series, count in entries.items():
        assert len(comparison.errors[series]) == count
        assert comparison.counts[series].sum() == count


def test_pictures_repeat(tmp_path, small_report):
    reference.compare(SMALL, small_report, "tt", tmp_path / "first")
    reference.compare(SMALL, small_report, "tt", tmp_path / "second")
    for name in ("reference_tt_constraints.png", "reference_tt_delay_slew.png"):
        assert (tmp_path / "first" / name).read_bytes() == (tmp_path / "second" / name).read_bytes()


def test_error_beyond_the_bins(tmp_path, small_report):
    # 40.0 - 10.0 = +30 ps, past the last edge at +10 ps
    path = changed(tmp_path, 9, f"{CELL},CLK-D,setup_rising,rise_constraint,0 0,40.0,10.0")
    comparison = reference.compare(path, small_report, "tt", tmp_path / "out")
    counts = comparison.counts["rise_constraint"]
    assert counts[-1] == 1
    assert counts.sum() == 3


# ------------------------------------------------------------------
# Malformed reference table
# ------------------------------------------------------------------

def test_missing_table(tmp_path, small_report):
    path = tmp_path / "reference.tt.csv"
    message = refused(tmp_path, path, small_report, "cannot be read")
    assert str(path) in message


def test_empty_table(tmp_path, small_report):
    path = tmp_path / "reference_case.csv"
    path.write_text("")
    refused(tmp_path, path, small_report, r"line 1: header missing")


def test_header_with_own_and_kit_swapped(tmp_path, small_report):
    path = changed(tmp_path, 1, "cell,arc,timing_type,table,index,kit_ps,own_ps")
    message = refused(tmp_path, path, small_report, r"line 1: header .* is not")
    assert str(path) in message


@pytest.mark.parametrize("text, fields", [
    (f"{CELL},CLK-D,setup_rising,rise_constraint,0 0,12.2", 6),
    (f"{CELL},CLK-D,setup_rising,rise_constraint,0 0,12.2,10.0,", 8),
    ("", 0),
])
def test_row_of_the_wrong_length(tmp_path, small_report, text, fields):
    path = changed(tmp_path, 9, text)
    refused(tmp_path, path, small_report, f"{re.escape(str(path))} line 9: {fields} fields, not 7")


@pytest.mark.parametrize("value", ["nan", "inf", "-inf", "", "12.2ps", "1.8e308"])
def test_value_not_finite(tmp_path, small_report, value):
    path = changed(tmp_path, 12, f"{CELL},CLK-D,setup_rising,fall_constraint,0 0,{value},5.5")
    refused(tmp_path, path, small_report, "line 12: own_ps .* is not a finite number")


def test_largest_value_accepted(tmp_path):
    # 1.7e308 is below the largest double, 1.8e308 above it
    path = changed(tmp_path, 12, f"{CELL},CLK-D,setup_rising,fall_constraint,0 0,6.3,1.7e308")
    assert len(reference.read_table(path)) == 13


def test_difference_not_finite(tmp_path, small_report):
    path = changed(tmp_path, 12, f"{CELL},CLK-D,setup_rising,fall_constraint,0 0,1.7e308,-1.7e308")
    refused(tmp_path, path, small_report, "line 12: own_ps less kit_ps is not a finite number")


def test_table_not_known(tmp_path, small_report):
    path = changed(tmp_path, 9, f"{CELL},CLK-D,setup_rising,setup_rising,0 0,12.2,10.0")
    refused(tmp_path, path, small_report, "line 9: table 'setup_rising' is not one of")


def test_cell_empty(tmp_path, small_report):
    path = changed(tmp_path, 9, ",CLK-D,setup_rising,rise_constraint,0 0,12.2,10.0")
    refused(tmp_path, path, small_report, "line 9: cell is empty")


def test_repeated_entry(tmp_path, small_report):
    path = changed(tmp_path, 10, f"{CELL},CLK-D,setup_rising,rise_constraint,0 0,3.4,4.0")
    refused(tmp_path, path, small_report, "line 10: repeats the entry of line 9")


def test_no_constraint_rows(tmp_path, small_report):
    path = table_with(tmp_path, SMALL.read_text().splitlines()[:8])
    message = refused(tmp_path, path, small_report, "holds no rise_constraint or fall_constraint")
    assert str(path) in message


def test_one_constraint_row_is_enough(tmp_path, small_report):
    # the one row reads 12.2 - 10.0 = +2.2 ps
    path = table_with(tmp_path, SMALL.read_text().splitlines()[:9])
    found = values(reference.compare(path, small_report, "tt", tmp_path / "out"))
    assert found["reference.tt.constraints.median_error_ps"] == \
        "2.200 over 1 entry, own minus kit"


def test_table_of_another_corner(tmp_path, small_report):
    path = tmp_path / "reference.ss.csv"
    shutil.copy(SMALL, path)
    refused(tmp_path, path, small_report, "is not of corner tt")


# ------------------------------------------------------------------
# Malformed signoff report
# ------------------------------------------------------------------

def test_figure_missing(tmp_path, small_report):
    del small_report["figures"][FIGURE]
    refused(tmp_path, SMALL, small_report, f"no figure {FIGURE}")


def test_figure_of_another_corner(tmp_path, small_report):
    small_report["figures"] = {"kit_median_error_ss_constraints_pct": 21.5}
    refused(tmp_path, SMALL, small_report, f"no figure {FIGURE}")


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_figure_not_finite(tmp_path, small_report, value):
    small_report["figures"][FIGURE] = {"value": value}
    refused(tmp_path, SMALL, small_report, f"{FIGURE} is not finite")


@pytest.mark.parametrize("ngspice", [
    None, 99.4, [99.4], [99.4, 99.7, 99.7], [99.4, "99.7"], [99.4, float("nan")], [99.4, True],
])
def test_ngspice_not_two_finite_numbers(tmp_path, small_report, ngspice):
    small_report["checks"]["arcs"]["items"][1]["ngspice_ps"] = ngspice
    refused(tmp_path, SMALL, small_report,
            f"{CELL}/tt/delay/CLK-QN/rise: ngspice_ps .* is not a list of two finite numbers")


def test_ngspice_missing(tmp_path, small_report):
    del small_report["checks"]["arcs"]["items"][2]["ngspice_ps"]
    refused(tmp_path, SMALL, small_report, "slew/CLK-QN/rise: ngspice_ps None")


def test_table_value_missing(tmp_path, small_report):
    del small_report["checks"]["arcs"]["items"][1]["table_ps"]
    refused(tmp_path, SMALL, small_report, "delay/CLK-QN/rise: table_ps None")


def test_values_on_an_item_of_no_delay_or_slew(tmp_path, small_report):
    small_report["checks"]["arcs"]["items"][0].update(table_ps=203.9, ngspice_ps=[203.9, 203.9])
    refused(tmp_path, SMALL, small_report, "leakage/mean carries table_ps or ngspice_ps")


def test_report_without_arc_check(tmp_path, small_report):
    del small_report["checks"]["arcs"]
    refused(tmp_path, SMALL, small_report, "holds no arcs check")
