import pytest

import model
import model_fit
from test_model_fit import LAW


def planned_points():
    points = set()
    for temperature, _, plan in model.RUNS.values():
        for supply, codes in plan:
            for entry in codes:
                code, spread = entry if isinstance(entry, tuple) else (entry, model.CENTRE)
                points.add((code, temperature, supply, spread))
    return points


def test_plan_holds_every_fitted_point_and_the_fit_recovers_a_known_law():
    points = planned_points()
    assert model.FITTED <= points
    frequencies = {point: model_fit.model_frequency(LAW, *point) for point in points}
    law = model.fit(frequencies, {"gap_ns": 1.3, "start_ns": 28.0})
    assert set(law) == set(model_fit.LAW_KEYS)
    for key in model_fit.LAW_KEYS:
        if key not in ("GAP_NS", "START_NS"):
            assert law[key] == pytest.approx(LAW[key], rel=1e-6, abs=1e-12), key


def test_plan_compares_the_top_code_at_both_ends_of_temperature():
    compared = planned_points() - model.FITTED
    for temperature in (-40.0, 125.0):
        assert (model.TOP, temperature, 3.3, model.CENTRE) in compared
    assert (model.BOTTOM, -40.0, 3.3, model.CENTRE) in model.FITTED


def test_fit_without_a_planned_point_fails():
    points = planned_points() - {(model.UPPER, 25.0, 3.3, model.CENTRE)}
    frequencies = {point: model_fit.model_frequency(LAW, *point) for point in points}
    with pytest.raises(KeyError):
        model.fit(frequencies, {"gap_ns": 1.3, "start_ns": 28.0})
