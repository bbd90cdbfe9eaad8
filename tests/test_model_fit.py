import math

import pytest

from model_fit import (FitError, across_position, errors_pct, fit_ladder, fit_spread, fit_supply, fit_temperature,
                       ladder_factor, model_frequency)
from trim_search import code_of, position

LAW = {"F0_MHZ": 50.0, "LADDER_SLOPE": 8.0e-3, "LADDER_CURVE": -1.2e-5, "TC1_0": -1.0e-4, "TC1_20": -3.0e-4,
       "TC1_64": -2.0e-4, "TC1_108": 1.0e-4, "TC1_150": -6.0e-4, "TC2_0": -1.5e-6, "TC2_20": 1.0e-6, "TC2_64": 1.5e-6,
       "TC2_108": -0.5e-6, "TC2_150": -2.0e-6, "SUPPLY_COEFF": 3.0e-3, "SPREAD_STEP": 1.1e-3}

# codes at positions 0, 20, 64, 108 and 159, and the temperature terms' codes at 0, 20, 64, 108 and 150
LADDER_CODES = (code_of(0, 0), code_of(0, 20), code_of(1, 32), code_of(2, 44), code_of(3, 63))
TEMPERATURE_CODES = (code_of(0, 0), code_of(0, 20), code_of(1, 32), code_of(2, 44), code_of(3, 54))


def test_law_runs_on_the_ladder_position():
    # range 1, fine 0 and range 0, fine 32 sit at one position; one range step is 32 fine codes
    assert model_frequency(LAW, code_of(1, 0), 25.0, 3.3) == model_frequency(LAW, code_of(0, 32), 25.0, 3.3)
    assert model_frequency(LAW, code_of(1, 32), 25.0, 3.3) == pytest.approx(50e6, rel=1e-12)
    up = model_frequency(LAW, code_of(2, 32), 25.0, 3.3) / 50e6
    assert up == pytest.approx(math.exp(32 * 8.0e-3 - 32 * 32 * 1.2e-5), rel=1e-12)
    down = model_frequency(LAW, code_of(0, 32), 25.0, 3.3) / 50e6
    assert down == pytest.approx(math.exp(-32 * 8.0e-3 - 32 * 32 * 1.2e-5), rel=1e-12)


def test_ladder_fit_recovers_a_known_ladder_from_two_and_from_four_positions():
    at = lambda code: model_frequency(LAW, code, 25.0, 3.3)
    for codes in ((LADDER_CODES[0], LADDER_CODES[2], LADDER_CODES[4]), LADDER_CODES):
        slope, curve = fit_ladder({position(code): at(code) for code in codes})
        assert slope == pytest.approx(8.0e-3, rel=1e-9)
        assert curve == pytest.approx(-1.2e-5, rel=1e-9)


def test_ladder_fit_keeps_the_sign_of_either_term():
    for slope, curve in ((1.0e-2, 2.0e-5), (6.0e-3, -2.0e-5)):
        by_position = {place: 40e6 * ladder_factor(slope, curve, place) for place in (0, 64, 159)}
        assert fit_ladder(by_position) == (pytest.approx(slope, rel=1e-9), pytest.approx(curve, rel=1e-9))


def test_ladder_fit_is_least_squares_across_a_bent_point():
    by_position = {place: ladder_factor(8.0e-3, -1.2e-5, place) for place in (0, 20, 64, 108, 159)}
    by_position[20] *= 1.01
    slope, curve = fit_ladder(by_position)
    fitted = lambda place: ladder_factor(slope, curve, place) * by_position[64]
    assert 0 < fitted(20) / by_position[20] - 1 + 0.01 < 0.01


def test_ladder_fit_refuses_a_law_that_falls_at_an_end():
    # rising at every measured position, but the fitted parabola turns over before position 159
    by_position = {0: 30.0, 20: 36.0, 64: 50.0, 108: 53.0, 120: 53.2}
    with pytest.raises(FitError, match="falls"):
        fit_ladder(by_position)


@pytest.mark.parametrize("by_position", [{0: 2.0, 64: 1.0, 159: 3.0}, {0: 1.0, 64: 2.0, 159: 2.0},
                                         {0: 1.0, 64: math.nan, 159: 3.0}, {0: 0.0, 64: 1.0, 159: 2.0},
                                         {0: 1.0, 159: 2.0, 20: 1.5}, {0: 1.0, 64: 2.0}])
def test_ladder_fit_refuses_what_gives_no_ladder(by_position):
    with pytest.raises(FitError):
        fit_ladder(by_position)


def test_temperature_fit_recovers_both_coefficients_and_their_signs():
    for code in TEMPERATURE_CODES:
        f = lambda t: model_frequency(LAW, code, t, 3.3)
        tc1, tc2 = fit_temperature(f(-40.0), f(25.0), f(125.0), -40.0, 125.0)
        assert tc1 == pytest.approx(LAW[f"TC1_{position(code)}"], rel=1e-9)
        assert tc2 == pytest.approx(LAW[f"TC2_{position(code)}"], rel=1e-9)


def test_temperature_fit_needs_distinct_temperatures():
    with pytest.raises(FitError):
        fit_temperature(1.0, 1.0, 1.0, 25.0, 125.0)


def test_across_position_passes_its_nodes_and_bends_between_them():
    values = (0.0, 1.0, 3.0, 2.0, -1.0)
    assert [across_position(place, values) for place in (0, 20, 64, 108, 150)] == pytest.approx(list(values))
    assert across_position(42, values) > 2.0
    assert across_position(159, values) < -1.0
    # a quartic through five nodes takes a quartic exactly, and a straight line stays straight
    quartic = lambda place: 1e-8 * place ** 4 - 2e-6 * place ** 3 + place / 7
    assert across_position(130, [quartic(node) for node in (0, 20, 64, 108, 150)]) == pytest.approx(quartic(130))
    assert across_position(159, (0.0, 20.0, 64.0, 108.0, 150.0)) == pytest.approx(159.0)


def test_temperature_terms_are_interpolated_between_their_codes():
    # halfway between 108 and 150 neither node's terms hold, but the quartic through all five does
    middle = model_frequency(LAW, code_of(3, 33), -40.0, 3.3) / model_frequency(LAW, code_of(3, 33), 25.0, 3.3) - 1
    tc1 = across_position(129, [LAW[f"TC1_{node}"] for node in (0, 20, 64, 108, 150)])
    tc2 = across_position(129, [LAW[f"TC2_{node}"] for node in (0, 20, 64, 108, 150)])
    assert middle == pytest.approx(-65 * tc1 + 65 * 65 * tc2, rel=1e-9)
    assert middle != pytest.approx(-65 * LAW["TC1_108"] + 65 * 65 * LAW["TC2_108"], rel=1e-2)
    assert middle != pytest.approx(-65 * LAW["TC1_150"] + 65 * 65 * LAW["TC2_150"], rel=1e-2)


def test_supply_fit_is_the_slope_through_the_trim_supply():
    by_supply = {supply: model_frequency(LAW, code_of(1, 32), 25.0, supply) for supply in (2.7, 3.3, 3.6)}
    assert fit_supply(by_supply) == pytest.approx(3.0e-3, rel=1e-9)
    assert fit_supply({2.7: 1.01, 3.3: 1.0, 3.6: 0.995}) < 0


def test_supply_fit_needs_the_trim_supply():
    with pytest.raises(FitError):
        fit_supply({2.7: 1.0, 3.6: 1.0})


def test_errors_in_both_signs_and_a_missing_point():
    transistor = {(8, 25.0, 3.3): 40e6, (56, 25.0, 3.3): 60e6}
    model = {(8, 25.0, 3.3): 40.4e6, (56, 25.0, 3.3): 59.4e6}
    errors = errors_pct(model, transistor)
    assert errors[(8, 25.0, 3.3)] == pytest.approx(1.0)
    assert errors[(56, 25.0, 3.3)] == pytest.approx(-1.0)
    with pytest.raises(FitError):
        errors_pct({(8, 25.0, 3.3): 40e6}, transistor)
    with pytest.raises(FitError):
        errors_pct(model, {})


def test_spread_fit_recovers_the_step_and_centre_is_off():
    at = lambda spread: model_frequency(LAW, code_of(1, 32), 25.0, 3.3, spread)
    assert at(16) == model_frequency(LAW, code_of(1, 32), 25.0, 3.3)
    assert fit_spread(at(8), at(24), 8) == pytest.approx(LAW["SPREAD_STEP"], rel=1e-12)
    assert at(31) / at(0) - 1 == pytest.approx(31 * 1.1e-3 / (1 - 16 * 1.1e-3), rel=1e-12)


def test_spread_fit_needs_codes_either_side():
    with pytest.raises(FitError):
        fit_spread(50e6, 51e6, 0)
