# ------------------------------------------------------------------
# test_predictor.py : seeded brackets of one clock slew's searches
# ------------------------------------------------------------------
import pytest

from utcorr.measure.constraint import HALF_WIDTHS, LEAST_HALF_PS, Predictor

QUANTITIES = ("s_ind_ps", "h_ind_ps", "margin_ps")


def prior(source, s_ind, h_ind, margin, t0=60.0, **extra):
    return dict({"t0_ps": t0, "s_ind_ps": s_ind, "h_ind_ps": h_ind, "margin_ps": margin,
                 "source": source}, **extra)


def values(s_ind, h_ind, margin):
    return {"s_ind_ps": s_ind, "h_ind_ps": h_ind, "margin_ps": margin}


def measured_off(predicted, **residuals):
    """Measured values that miss each prediction by the given residual (ps)."""
    return {q: predicted[q][0] + residuals.get(q, 0.0) for q in QUANTITIES}


# ------------------------------------------------------------------
# Priors
# ------------------------------------------------------------------
@pytest.mark.parametrize("t0, expected", [(75.0, (15.0, 7.5, 3.75)), (48.0, (9.6, 4.8, 2.4))])
def test_corner_prior_is_scaled_by_the_t0_ratio(t0, expected):
    # t0 of 60 ps at tt against 75 ps or 48 ps here: ratios 1.25 and 0.8
    predictor = Predictor({40.0: prior("corner", 12.0, 6.0, 3.0, corner="tt")}, t0)
    predicted = predictor.predict(40.0)

    for quantity, value in zip(QUANTITIES, expected):
        assert predicted[quantity][0] == pytest.approx(value)
        assert predicted[quantity][1:] == (HALF_WIDTHS["corner"], "corner")


@pytest.mark.parametrize("source", ["committed", "grid"])
def test_other_priors_are_not_scaled(source):
    predicted = Predictor({40.0: prior(source, 12.0, 6.0, 3.0)}, 75.0).predict(40.0)
    assert predicted == {"s_ind_ps": (12.0, HALF_WIDTHS[source], source),
                         "h_ind_ps": (6.0, HALF_WIDTHS[source], source),
                         "margin_ps": (3.0, HALF_WIDTHS[source], source)}


def test_prior_that_names_its_half_width_keeps_it():
    seed = prior("grid", 12.0, 6.0, 3.0, half_width_ps=0.9)
    predicted = Predictor({40.0: seed}, 60.0).predict(40.0)
    assert {half for _, half, _ in predicted.values()} == {0.9}


@pytest.mark.parametrize("priors", [None, {}, {40.0: prior("committed", 12.0, 6.0, 3.0)}])
def test_no_prior_and_nothing_found_gives_none(priors):
    assert Predictor(priors, 60.0).predict(10.0) is None


# ------------------------------------------------------------------
# Correction from the data slews found
# ------------------------------------------------------------------
def corrected(first, first_found, second, slew=40.0):
    """Prediction at the second data slew after the first was measured."""
    predictor = Predictor({10.0: first, slew: second}, 60.0)
    predictor.record(10.0, first_found, predictor.predict(10.0))
    return predictor.predict(slew)


@pytest.mark.parametrize("offset", [0.4, -0.3])
def test_independent_values_are_moved_by_the_offset(offset):
    predicted = corrected(prior("committed", 8.0, 14.0, 2.0),
                          values(8.0 + offset, 14.0 - offset, 2.0),
                          prior("committed", 10.0, 15.0, 3.0))
    assert predicted["s_ind_ps"][0] == pytest.approx(10.0 + offset)
    assert predicted["h_ind_ps"][0] == pytest.approx(15.0 - offset)
    assert predicted["margin_ps"][0] == pytest.approx(3.0)


@pytest.mark.parametrize("before, found, expected", [
    (2.0, 2.5, 3.0 * 2.5 / 2.0),
    (2.5, 2.0, 3.0 * 2.0 / 2.5),
    (1.01, 1.5, 3.0 * 1.5 / 1.01),
    (1.5, 1.01, 3.0 * 1.01 / 1.5),
    (1.0, 1.5, 3.5),
    (1.5, 1.0, 2.5),
    (0.8, 0.9, 3.1),
    (2.0, 0.9, 1.9),
    (0.9, 2.0, 4.1),
], ids=["ratio up", "ratio down", "ratio just above 1 ps", "ratio just above 1 ps found",
        "offset at 1 ps", "offset at 1 ps found", "offset below 1 ps",
        "offset found below 1 ps", "offset prior below 1 ps"])
def test_margin_by_ratio_above_1_ps_and_offset_below(before, found, expected):
    predicted = corrected(prior("committed", 8.0, 14.0, before), values(8.0, 14.0, found),
                          prior("committed", 10.0, 15.0, 3.0))
    assert predicted["margin_ps"][0] == pytest.approx(expected)


@pytest.mark.parametrize("offsets", [(0.4, -0.2), (-0.2, 0.4)])
def test_latest_data_slew_sets_the_offset(offsets):
    priors = {slew: prior("committed", slew / 10, 14.0, 2.0) for slew in (10.0, 25.0, 40.0)}
    predictor = Predictor(priors, 60.0)
    for slew, offset in zip((10.0, 25.0), offsets):
        predictor.record(slew, values(slew / 10 + offset, 14.0, 2.0), predictor.predict(slew))
    assert predictor.predict(40.0)["s_ind_ps"][0] == pytest.approx(4.0 + offsets[1])


def test_offset_comes_from_the_latest_slew_with_a_prior():
    predictor = Predictor({10.0: prior("committed", 8.0, 14.0, 2.0),
                           160.0: prior("committed", 30.0, 9.0, 4.0)}, 60.0)
    predictor.record(10.0, values(8.4, 14.0, 2.0), predictor.predict(10.0))

    # 40 ps holds no prior, so it takes the value found at 10 ps
    between = predictor.predict(40.0)
    assert between["s_ind_ps"][0] == pytest.approx(8.4)
    assert between["s_ind_ps"][2] == "neighbour"
    predictor.record(40.0, values(12.0, 12.0, 2.5), between)

    found = predictor.predict(160.0)["s_ind_ps"]
    assert found == (pytest.approx(30.4), HALF_WIDTHS["committed"], "committed")


def test_corner_prior_is_corrected_on_its_scaled_value():
    # t0 ratio 1.25: 8.0 at 10 ps is predicted as 10.0, measured 10.5; 12.0 at 40 ps as 15.0
    priors = {10.0: prior("corner", 8.0, 4.0, 2.0), 40.0: prior("corner", 12.0, 6.0, 3.0)}
    predictor = Predictor(priors, 75.0)
    predictor.record(10.0, values(10.5, 5.0, 3.0), predictor.predict(10.0))
    predicted = predictor.predict(40.0)

    assert predicted["s_ind_ps"][0] == pytest.approx(15.5)
    assert predicted["h_ind_ps"][0] == pytest.approx(7.5)
    assert predicted["margin_ps"][0] == pytest.approx(3.75 * 3.0 / 2.5)


# ------------------------------------------------------------------
# Neighbour extrapolation
# ------------------------------------------------------------------
def test_neighbour_extrapolates_from_two_found_data_slews():
    predictor = Predictor({}, 60.0)
    assert predictor.predict(10.0) is None
    predictor.record(10.0, values(5.0, 12.0, 2.0), None)

    # one data slew found: its own values, within the neighbour bound
    second = predictor.predict(40.0)
    assert second == {"s_ind_ps": (5.0, 3.0, "neighbour"), "h_ind_ps": (12.0, 3.0, "neighbour"),
                      "margin_ps": (2.0, 3.0, "neighbour")}
    predictor.record(40.0, values(8.0, 11.0, 2.3), second)

    # two found: the line through them out to 160 ps, four times their spacing further on
    third = predictor.predict(160.0)
    assert third["s_ind_ps"][0] == pytest.approx(20.0)
    assert third["h_ind_ps"][0] == pytest.approx(7.0)
    assert third["margin_ps"][0] == pytest.approx(3.5)

    # residuals 3, 1 and 0.3 ps at 40 ps give half widths 3 (the bound), 2 and 0.6 ps
    assert [third[q][1] for q in QUANTITIES] == pytest.approx([3.0, 2.0, 0.6])
    assert {third[q][2] for q in QUANTITIES} == {"neighbour"}


@pytest.mark.parametrize("found, expected", [((5.0, 8.0), 20.0), ((8.0, 5.0), -7.0)])
def test_neighbour_line_follows_either_slope(found, expected):
    predictor = Predictor({}, 60.0)
    for slew, s_ind in zip((10.0, 40.0), found):
        predictor.record(slew, values(s_ind, 12.0, 2.0), predictor.predict(slew))
    assert predictor.predict(160.0)["s_ind_ps"][0] == pytest.approx(expected)


# ------------------------------------------------------------------
# Half width
# ------------------------------------------------------------------
@pytest.mark.parametrize("residual, half", [
    (0.4, 0.8),
    (-0.4, 0.8),
    (0.05, LEAST_HALF_PS),
    (0.075, LEAST_HALF_PS),
    (0.08, 0.16),
    (0.99, 1.98),
    (1.0, 2.0),
    (1.2, HALF_WIDTHS["corner"]),
])
def test_half_width_follows_the_latest_residual_within_bounds(residual, half):
    priors = {10.0: prior("corner", 8.0, 14.0, 2.0), 40.0: prior("corner", 10.0, 15.0, 3.0)}
    predictor = Predictor(priors, 60.0)
    first = predictor.predict(10.0)
    assert first["s_ind_ps"][1] == HALF_WIDTHS["corner"]
    predictor.record(10.0, measured_off(first, s_ind_ps=residual), first)

    predicted = predictor.predict(40.0)
    assert predicted["s_ind_ps"][1] == pytest.approx(half)
    assert predicted["h_ind_ps"][1] == LEAST_HALF_PS


@pytest.mark.parametrize("residuals, half", [((0.9, 0.1), 0.2), ((0.1, 0.9), 1.8)])
def test_half_width_takes_only_the_latest_residual(residuals, half):
    priors = {slew: prior("corner", 8.0, 14.0, 2.0) for slew in (10.0, 25.0, 40.0)}
    predictor = Predictor(priors, 60.0)
    for slew, residual in zip((10.0, 25.0), residuals):
        predicted = predictor.predict(slew)
        predictor.record(slew, measured_off(predicted, s_ind_ps=residual), predicted)
    assert predictor.predict(40.0)["s_ind_ps"][1] == pytest.approx(half)


@pytest.mark.parametrize("source, seed, half", [
    ("committed", {}, HALF_WIDTHS["committed"]),
    ("grid", {"half_width_ps": 1.5}, 1.5),
    ("grid", {"half_width_ps": 0.5}, 0.5),
])
def test_half_width_stays_within_the_source_bound(source, seed, half):
    priors = {10.0: prior(source, 8.0, 14.0, 2.0, **seed),
              40.0: prior(source, 10.0, 15.0, 3.0, **seed)}
    predictor = Predictor(priors, 60.0)
    first = predictor.predict(10.0)
    predictor.record(10.0, measured_off(first, s_ind_ps=1.0), first)
    assert predictor.predict(40.0)["s_ind_ps"][1] == pytest.approx(half)


def test_half_width_after_a_search_without_prediction_is_the_bound():
    predictor = Predictor({40.0: prior("corner", 10.0, 15.0, 3.0)}, 60.0)
    predictor.record(10.0, values(8.0, 14.0, 2.0), None)
    predicted = predictor.predict(40.0)
    assert {half for _, half, _ in predicted.values()} == {HALF_WIDTHS["corner"]}
