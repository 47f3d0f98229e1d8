# ------------------------------------------------------------------
# test_seeds.py : seeds file and the priors it gives
# ------------------------------------------------------------------
import json
import math

import pytest

from utcorr.measure.constraint import HALF_WIDTHS, Predictor
from utcorr.measure.seeds import SeedError, priors, read_seeds, write_seeds

FLOP    = "DFFHQNx2_ASAP7_75t_R"
OTHER   = "DFFLQNx1_ASAP7_75t_L"
RUN_ID  = "case-seeds"
COMMAND = "utcorr seeds --out case.json"


def entry(contour, data_slew, clock_slew, t0, s_ind, h_ind, margin):
    return {"pin": "D", "related_pin": "CLK", "contour": contour, "data_slew_ps": data_slew,
            "clock_slew_ps": clock_slew, "t0_ps": t0, "s_ind_ps": s_ind, "h_ind_ps": h_ind,
            "point": {"policy": "diagonal", "setup_ps": s_ind + margin,
                      "hold_ps": h_ind + margin}}


def results(cell, corner, constraints, run_id=RUN_ID):
    return {"cell": cell, "corner": corner, "run_id": run_id, "constraints": constraints}


TT = results(FLOP, "tt", [entry("rise", 10, 40, 70.97, 8.25, 15.5, 2.0),
                          entry("rise", 40, 40, 70.97, 10.375, 16.0, 2.5),
                          entry("fall", 40, 40, 64.25, -0.5, 66.75, 1.25)])
SS = results(FLOP, "ss", [entry("rise", 40, 40, 96.5, 14.5, 21.0, 3.5)])


@pytest.fixture
def written(tmp_path):
    path = write_seeds([TT, SS], tmp_path / "seeds.json", RUN_ID, COMMAND)
    return path, json.loads(path.read_text())


def garbled(path, data):
    path.write_text(json.dumps(data))
    return path


# ------------------------------------------------------------------
# Round trip
# ------------------------------------------------------------------
def test_written_seeds_read_back(written):
    path, data = written
    assert (data["format"], data["generator"], data["run_id"], data["command"]) == \
        (1, "utcorr seeds", RUN_ID, COMMAND)

    found = read_seeds(path)
    assert found["run_id"] == RUN_ID
    assert sorted(found["entries"]) == [(FLOP, "ss", "rise", 40.0, 40.0),
                                        (FLOP, "tt", "fall", 40.0, 40.0),
                                        (FLOP, "tt", "rise", 10.0, 40.0),
                                        (FLOP, "tt", "rise", 40.0, 40.0)]
    seed = found["entries"][(FLOP, "tt", "rise", 40.0, 40.0)]
    assert seed == {"t0_ps": 70.97, "s_ind_ps": 10.375, "h_ind_ps": 16.0,
                    "margin_ps": pytest.approx(2.5)}
    assert found["entries"][(FLOP, "tt", "fall", 40.0, 40.0)]["margin_ps"] == \
        pytest.approx(1.25)


def test_entries_are_written_in_key_order(written):
    _, data = written
    keys = [(e["cell"], e["corner"], e["contour"], e["data_slew_ps"], e["clock_slew_ps"])
            for e in data["entries"]]
    assert keys == sorted(keys)


# ------------------------------------------------------------------
# Refused files
# ------------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    with pytest.raises(SeedError, match="cannot be read"):
        read_seeds(tmp_path / "absent.json")


def test_garbled_json_fails(written):
    path, _ = written
    path.write_text(path.read_text()[:-20])
    with pytest.raises(SeedError, match="is not valid JSON"):
        read_seeds(path)


@pytest.mark.parametrize("change, message", [
    (lambda data: data.update(format=2), "is not format 1"),
    (lambda data: data.update(format="1"), "is not format 1"),
    (lambda data: data.update(generator="utcorr run"), "is not format 1"),
    (lambda data: data.pop("run_id"), "names no run or holds no entries"),
    (lambda data: data.update(entries=[]), "names no run or holds no entries"),
    (lambda data: data.update(entries={}), "names no run or holds no entries"),
], ids=["format", "format as text", "generator", "no run", "no entries", "entries not a list"])
def test_wrong_format_fails(written, change, message):
    path, data = written
    change(data)
    with pytest.raises(SeedError, match=message):
        read_seeds(garbled(path, data))


def test_file_that_is_not_an_object_fails(written):
    path, data = written
    with pytest.raises(SeedError, match="is not format 1"):
        read_seeds(garbled(path, [data]))


@pytest.mark.parametrize("change, message", [
    (lambda seed: seed.pop("h_ind_ps"), "does not hold exactly"),
    (lambda seed: seed.pop("contour"), "does not hold exactly"),
    (lambda seed: seed.update(runs=6), "does not hold exactly"),
    (lambda seed: seed.update(contour="both"), "names no cell, corner or contour"),
    (lambda seed: seed.update(cell=None), "names no cell, corner or contour"),
    (lambda seed: seed.update(s_ind_ps=math.nan), "not a finite number"),
    (lambda seed: seed.update(margin_ps=math.inf), "not a finite number"),
    (lambda seed: seed.update(h_ind_ps=-math.inf), "not a finite number"),
    (lambda seed: seed.update(s_ind_ps="10.375"), "not a finite number"),
    (lambda seed: seed.update(t0_ps=True), "not a finite number"),
    (lambda seed: seed.update(t0_ps=0.0), "t0 or slew that is not positive"),
    (lambda seed: seed.update(t0_ps=-70.97), "t0 or slew that is not positive"),
    (lambda seed: seed.update(data_slew_ps=0), "t0 or slew that is not positive"),
    (lambda seed: seed.update(clock_slew_ps=-40), "t0 or slew that is not positive"),
], ids=["missing value", "missing key", "extra key", "contour", "cell", "nan", "inf", "-inf",
        "text", "bool", "t0 zero", "t0 negative", "data slew zero", "clock slew negative"])
def test_garbled_entry_fails(written, change, message):
    path, data = written
    change(data["entries"][1])
    with pytest.raises(SeedError, match=rf"entry 1 .*{message}"):
        read_seeds(garbled(path, data))


def test_small_positive_t0_passes(written):
    path, data = written
    data["entries"][1]["t0_ps"] = 0.001
    assert len(read_seeds(garbled(path, data))["entries"]) == 4


@pytest.mark.parametrize("slew", [40, 40.0])
def test_repeated_entry_fails(written, slew):
    path, data = written
    again = dict(data["entries"][0], data_slew_ps=slew, clock_slew_ps=slew)
    data["entries"][0]["data_slew_ps"] = data["entries"][0]["clock_slew_ps"] = 40
    data["entries"].append(again)
    with pytest.raises(SeedError, match="entry 4 repeats"):
        read_seeds(garbled(path, data))


# ------------------------------------------------------------------
# Refused results
# ------------------------------------------------------------------
@pytest.mark.parametrize("order", [0, 1], ids=["this run first", "other run first"])
def test_results_of_two_runs_fail(tmp_path, order):
    other = results(FLOP, "ss", SS["constraints"], run_id="case-other")
    pair = [TT, other] if order == 0 else [other, TT]
    with pytest.raises(SeedError, match="seeds come from one run"):
        write_seeds(pair, tmp_path / "seeds.json", RUN_ID, COMMAND)
    assert not (tmp_path / "seeds.json").exists()


def test_results_of_another_run_fail(tmp_path):
    with pytest.raises(SeedError, match="seeds come from one run"):
        write_seeds([TT, SS], tmp_path / "seeds.json", "case-other", COMMAND)


def test_results_without_entries_fail(tmp_path):
    with pytest.raises(SeedError, match="no constraint entry"):
        write_seeds([results(FLOP, "tt", [])], tmp_path / "seeds.json", RUN_ID, COMMAND)


# ------------------------------------------------------------------
# Priors
# ------------------------------------------------------------------
def committed_seeds(tmp_path, s_ind):
    """A committed run holding the flop at ff, the flop at ss and another cell at ff."""
    ff = results(FLOP, "ff", [entry("rise", 40, 40, 55.5, s_ind, 12.0, 1.75)], "case-committed")
    ss = results(FLOP, "ss", [entry("rise", 10, 40, 96.5, 11.0, 20.0, 3.0)], "case-committed")
    other = results(OTHER, "ff", [entry("fall", 40, 40, 50.0, 1.0, 40.0, 1.0)],
                    "case-committed")
    return read_seeds(write_seeds([ff, ss, other], tmp_path / "committed.json",
                                  "case-committed", COMMAND))


@pytest.mark.parametrize("s_ind", [6.5, 12.5], ids=["committed lower", "committed higher"])
def test_committed_wins_over_an_earlier_corner(tmp_path, s_ind):
    found = priors(FLOP, "ff", committed_seeds(tmp_path, s_ind), TT)
    assert found[("rise", 40.0)][40.0] == {"t0_ps": 55.5, "s_ind_ps": s_ind, "h_ind_ps": 12.0,
                                          "margin_ps": pytest.approx(1.75),
                                          "source": "committed", "run_id": "case-committed"}


def test_earlier_corner_fills_pairs_that_committed_lacks(tmp_path):
    found = priors(FLOP, "ff", committed_seeds(tmp_path, 6.5), TT)
    assert sorted(found) == [("fall", 40.0), ("rise", 40.0)]
    assert sorted(found[("rise", 40.0)]) == [10.0, 40.0]
    assert found[("rise", 40.0)][10.0] == {"t0_ps": 70.97, "s_ind_ps": 8.25, "h_ind_ps": 15.5,
                                          "margin_ps": pytest.approx(2.0), "source": "corner",
                                          "corner": "tt"}
    assert found[("fall", 40.0)][40.0]["source"] == "corner"


def test_other_cells_and_corners_are_not_taken(tmp_path):
    committed = committed_seeds(tmp_path, 6.5)
    found = priors(FLOP, "ff", committed)
    assert found == {("rise", 40.0): {40.0: found[("rise", 40.0)][40.0]}}
    assert priors(FLOP, "tt", committed) == {}
    assert priors(OTHER, "ss", committed) == {}
    assert priors(FLOP, "ff") == {}


def test_corner_prior_seeds_the_predictor_scaled(tmp_path):
    # t0 of the rising edge at ff against 70.97 ps at tt
    found = priors(FLOP, "ff", committed_seeds(tmp_path, 6.5), TT)
    predicted = Predictor(found[("rise", 40.0)], 56.776).predict(10.0)
    assert predicted["s_ind_ps"] == (pytest.approx(8.25 * 0.8), HALF_WIDTHS["corner"], "corner")
