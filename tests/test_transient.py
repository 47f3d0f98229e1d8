# ------------------------------------------------------------------
# test_transient.py : adoption rule of the transient study
# ------------------------------------------------------------------
import copy
import json

import pytest

from utcorr.measure import bench, transient
from utcorr.measure.transient import LIMITS_PS, StudyError

REFERENCE_PS = 10.0


def item(value, runs=8, cpu=4.0, aborted=0):
    return {"value_ps": value, "runs": runs, "aborted": aborted, "cpu_seconds": cpu,
            "points": 100 * runs, "split_seconds": {"op": 0.1, "store": 0.1, "before": 0.1,
                                                     "after": 0.1},
            "error": None if value is not None else "aborted"}


def setting_record(name, offsets=None, seconds=0.5):
    """Every item of the study set at the reference value plus an offset by quantity."""
    offsets = offsets or {}
    found = bench.SETTINGS[name]
    items = {}
    for name_of_item in transient.items():
        quantity = transient.parse_item(name_of_item)[0]
        items[name_of_item] = item(REFERENCE_PS + offsets.get(quantity, 0.0), cpu=8 * seconds)
    return {"solver": found.solver, "step_ps": found.step_ps, "trtol": found.trtol,
            "timeline": found.timeline, "items": items}


def study(**candidates):
    """A study in which every candidate equals the reference unless given offsets or seconds."""
    settings = {setting.name: setting_record(setting.name, seconds=1.0)
                for setting in transient.study_settings()}
    settings[bench.REFERENCE.name] = setting_record(bench.REFERENCE.name, seconds=12.0)
    for name, (offsets, seconds) in candidates.items():
        settings[name] = setting_record(name, offsets, seconds)
    return {"format": transient.STUDY_FORMAT, "cell": transient.CELL, "corner": "tt",
            "pushout_fraction": 0.1, "resolution_ps": 0.01, "limits_ps": dict(LIMITS_PS),
            "reference": bench.REFERENCE.name, "engine_setting": bench.SETTING.name,
            "settings": settings,
            "step_check": {"setting": bench.FINE.name, "step_ps": 0.125,
                           "items": {name: item(REFERENCE_PS) for name in transient.t0_items()}},
            "flipped_ends": [], "store": [], "settle": settles(),
            "settle_scan": settle("ss", "fall", 0.0), "run_id": "transient-test",
            "command": "test"}


def settle(corner, edge, moved, engine_ps=200.0):
    return {"corner": corner, "edge": edge, "t0_ps": 70.0,
            "values": [{"settle_ps": engine_ps, "s_ind_ps": 1.0},
                       {"settle_ps": engine_ps + 500.0, "s_ind_ps": 1.0 + moved}]}


def settles(moved=None):
    moved = moved or {}
    return [settle(corner, edge, moved.get((corner, edge), 0.0))
            for corner in ("tt", "ff", "ss") for edge in ("rise", "fall")]


# ------------------------------------------------------------------
# fixed limits
# ------------------------------------------------------------------
@pytest.mark.parametrize("quantity", ["t0", "s_ind", "h_ind"])
@pytest.mark.parametrize("sign", [1.0, -1.0], ids=["over", "under"])
def test_a_candidate_just_past_a_limit_is_refused(quantity, sign):
    found = study(klu_2ps_short=({quantity: sign * (LIMITS_PS[quantity] + 0.01)}, 0.1))

    reasons = transient.verdict(found, "klu_2ps_short")
    assert len(reasons) == 1 and reasons[0].startswith(quantity)
    assert transient.adopt(found) != "klu_2ps_short"


@pytest.mark.parametrize("quantity", ["t0", "s_ind", "h_ind"])
def test_a_candidate_just_inside_a_limit_is_taken(quantity):
    found = study(klu_2ps_short=({quantity: LIMITS_PS[quantity] - 0.01}, 0.1))

    assert transient.verdict(found, "klu_2ps_short") == []
    assert transient.adopt(found) == "klu_2ps_short"


def test_worst_difference_is_the_greatest_in_either_order():
    for first, second in ((0.02, -0.05), (-0.05, 0.02)):
        found = study(klu_2ps_dc=({}, 0.4))
        items = found["settings"]["klu_2ps_dc"]["items"]
        items["s_ind/rise/d40/c40"]["value_ps"] = REFERENCE_PS + first
        items["s_ind/fall/d40/c40"]["value_ps"] = REFERENCE_PS + second
        result, _, _ = transient.worst(found, "klu_2ps_dc")

        assert result["s_ind"][0] == pytest.approx(0.05)
        assert result["s_ind"][1] == ("s_ind/fall/d40/c40" if second < 0 else
                                      "s_ind/rise/d40/c40")


# ------------------------------------------------------------------
# cheapest passing candidate
# ------------------------------------------------------------------
@pytest.mark.parametrize("cheap, dear", [("klu_2ps_short", "klu_2ps_window"),
                                         ("klu_2ps_window", "klu_2ps_short")])
def test_the_cheaper_of_two_passing_candidates_is_taken(cheap, dear):
    found = study(**{cheap: ({}, 0.3), dear: ({}, 0.31)})

    assert transient.adopt(found) == cheap


def test_a_cheap_candidate_that_misses_gives_way_to_a_dearer_one():
    found = study(klu_2ps_short=({"s_ind": 0.2}, 0.1), klu_2ps_window=({}, 0.2))

    assert transient.adopt(found) == "klu_2ps_window"


def test_the_reference_is_no_candidate():
    found = study()
    found["settings"][bench.REFERENCE.name] = setting_record(bench.REFERENCE.name, seconds=0.01)

    assert transient.adopt(found) != bench.REFERENCE.name


def test_a_candidate_with_one_aborted_run_is_refused():
    found = study(klu_2ps_short=({}, 0.1))
    found["settings"]["klu_2ps_short"]["items"]["h_ind/fall/d10/c160"]["aborted"] = 1

    assert transient.verdict(found, "klu_2ps_short") == ["1 aborted run(s)"]
    assert transient.adopt(found) != "klu_2ps_short"


def test_a_candidate_without_a_value_is_refused():
    found = study(klu_2ps_short=({}, 0.1))
    found["settings"]["klu_2ps_short"]["items"]["s_ind/fall/d10/c160"] = item(None, aborted=1)

    reasons = transient.verdict(found, "klu_2ps_short")
    assert "no value for s_ind/fall/d10/c160" in reasons


def test_no_passing_candidate_adopts_none():
    found = study(**{setting.name: ({"h_ind": 1.0}, 0.5) for setting in bench.CANDIDATES})

    assert transient.adopt(found) is None


# ------------------------------------------------------------------
# the reference against a finer step
# ------------------------------------------------------------------
def test_reference_moved_by_the_finer_step_stops_the_rule():
    found = study()
    found["step_check"]["items"]["t0/fall/c160"]["value_ps"] = (
        REFERENCE_PS + transient.STEP_CHECK_PS + 0.001)

    with pytest.raises(StudyError, match="t0/fall/c160"):
        transient.adopt(found)


def test_reference_within_the_finer_step_passes():
    found = study()
    found["step_check"]["items"]["t0/fall/c160"]["value_ps"] = (
        REFERENCE_PS + transient.STEP_CHECK_PS - 0.001)

    transient.adopt(found)


# ------------------------------------------------------------------
# study files
# ------------------------------------------------------------------
def write(tmp_path, data):
    path = tmp_path / "transient.json"
    path.write_text(json.dumps(data))
    return path


def test_a_whole_study_file_reads(tmp_path):
    found = transient.read_study(write(tmp_path, study(klu_2ps_short=({}, 0.1))))

    assert transient.adopt(found) == "klu_2ps_short"


def test_a_study_file_without_a_setting_fails(tmp_path):
    found = study()
    del found["settings"]["klu_2ps_window"]

    with pytest.raises(StudyError, match="lacks the setting.*klu_2ps_window"):
        transient.read_study(write(tmp_path, found))


def test_a_study_file_without_an_item_fails(tmp_path):
    found = study()
    del found["settings"]["klu_2ps_dc"]["items"]["h_ind/rise/d160/c10"]

    with pytest.raises(StudyError, match="klu_2ps_dc lacks h_ind/rise/d160/c10"):
        transient.read_study(write(tmp_path, found))


@pytest.mark.parametrize("field, value", [("value_ps", "10.2"), ("value_ps", float("nan")),
                                          ("runs", 2.5), ("aborted", -1), ("cpu_seconds", None)])
def test_a_study_file_with_a_garbled_value_fails(tmp_path, field, value):
    found = study()
    found["settings"]["klu_2ps"]["items"]["t0/rise/c40"][field] = value

    with pytest.raises(StudyError, match="klu_2ps t0/rise/c40"):
        transient.read_study(write(tmp_path, found))


def test_a_study_file_with_other_limits_fails(tmp_path):
    found = study()
    found["limits_ps"] = dict(LIMITS_PS, s_ind=0.2)

    with pytest.raises(StudyError, match="fixed limits"):
        transient.read_study(write(tmp_path, found))


def test_a_missing_or_broken_study_file_fails(tmp_path):
    with pytest.raises(StudyError, match="cannot be read"):
        transient.read_study(tmp_path / "none.json")
    broken = tmp_path / "broken.json"
    broken.write_text('{"format": 1, "settings": ')
    with pytest.raises(StudyError, match="not valid JSON"):
        transient.read_study(broken)


def test_a_value_without_a_simulated_run_fails():
    found = study()
    found["settings"]["klu_2ps"]["items"]["t0/rise/c40"]["runs"] = 0

    with pytest.raises(StudyError, match="no simulated run"):
        transient.check_study(found)


# ------------------------------------------------------------------
# store pulse
# ------------------------------------------------------------------
def store(least, chosen=120.0, settled=0.0, settle=60.0, stores=True):
    return {"corner": "ss", "edge": "fall", "least_high_ps": least, "chosen_high_ps": chosen,
            "chosen_stores": stores, "settled_after_end_ps": settled, "settle_ps": settle,
            "held_by_operating_point": False}


@pytest.mark.parametrize("moved, passes", [(0.049, True), (-0.049, True), (0.051, False),
                                           (-0.051, False)])
def test_settle_may_move_s_ind_by_the_resolution(moved, passes):
    found = study()
    found["store"] = [store(30.0)]
    found["settle"] = settles({("ss", "fall"): moved})

    reasons = transient.store_verdict(found)
    assert (reasons == []) == passes
    assert passes or reasons[0].startswith("ss fall")


def test_settle_check_of_every_corner_and_edge():
    found = study()
    found["store"] = [store(30.0)]
    found["settle"] = [item for item in settles() if item["corner"] != "ff"]

    assert transient.store_verdict(found) == ["no settle check at ff fall, ff rise"]


def test_study_without_a_settle_check_fails():
    found = study()
    found["store"] = [store(30.0)]
    del found["settle"]

    with pytest.raises(StudyError, match="settle check"):
        transient.store_verdict(found)


@pytest.mark.parametrize("least, passes", [(59.9, True), (60.1, False)])
def test_store_pulse_margin_at_twice_the_least(least, passes):
    found = study()
    found["store"] = [store(10.0), store(least)]

    assert (transient.store_verdict(found) == []) == passes


@pytest.mark.parametrize("settled, passes", [(59.9, True), (60.1, False)])
def test_store_pulse_output_must_settle_within_the_settle_time(settled, passes):
    found = study()
    found["store"] = [store(30.0, settled=settled)]

    assert (transient.store_verdict(found) == []) == passes


def test_store_pulse_that_does_not_store_fails():
    found = study()
    found["store"] = [store(30.0, stores=False)]

    assert "does not store" in transient.store_verdict(found)[0]


def test_study_without_a_store_check_fails():
    with pytest.raises(StudyError, match="store pulse"):
        transient.store_verdict(study())


# ------------------------------------------------------------------
# the committed study
# ------------------------------------------------------------------
def test_the_engine_runs_the_setting_that_the_committed_study_adopts():
    from pathlib import Path

    committed = Path(__file__).resolve().parents[1] / "reports" / "transient.json"
    found = transient.read_study(committed)

    assert transient.adopt(found) == bench.SETTING.name
    assert transient.store_verdict(found) == []
    assert found["engine_setting"] == bench.SETTING.name


def test_a_changed_copy_of_the_committed_study_is_judged_again():
    from pathlib import Path

    committed = Path(__file__).resolve().parents[1] / "reports" / "transient.json"
    found = copy.deepcopy(transient.read_study(committed))
    engine = found["settings"][bench.SETTING.name]["items"]
    engine["s_ind/fall/d40/c40"]["value_ps"] = (
        found["settings"][found["reference"]]["items"]["s_ind/fall/d40/c40"]["value_ps"] + 0.2)

    assert transient.adopt(found) != bench.SETTING.name


def test_the_least_store_time_at_ss_against_runs_either_side(tmp_path):
    # a second simulation of the committed figure: a store pulse 1 ps longer than the least
    # high time at ss stores the old one, and one 1 ps shorter than the last failing time not
    from pathlib import Path

    from utcorr import kit
    from utcorr.measure.constraint import FlopBench
    from utcorr.spice.executor import local_context

    committed = Path(__file__).resolve().parents[1] / "reports" / "transient.json"
    found = next(item for item in transient.read_study(committed)["store"]
                 if (item["corner"], item["edge"]) == ("ss", "fall"))
    step = transient.STORE_HIGH_MOST_PS / 2 ** transient.STORE_BISECTIONS
    cell = kit.load_catalogue().cell(transient.CELL)
    flop = FlopBench(cell, "ss", "fall", local_context(tmp_path), None)

    assert transient.store_run(flop, found["least_high_ps"] + 1.0)[0]
    assert not transient.store_run(flop, found["least_high_ps"] - step - 1.0)[0]
