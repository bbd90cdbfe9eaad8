import math

import pytest

from model_fit import (FitError, across_code, errors_pct, fit_ladder, fit_supply, fit_temperature, ladder_ratio,
                       model_frequency)

LAW = {"F0_MHZ": 50.0, "LADDER_A": 98.0, "LADDER_B": 171.0, "TC1_10": -3.0e-4, "TC1_32": -2.0e-4,
       "TC1_56": 1.0e-4, "TC2_10": 1.0e-6, "TC2_32": 1.5e-6, "TC2_56": -0.5e-6, "SUPPLY_COEFF": 3.0e-3}


def test_ladder_fit_recovers_a_known_ladder_from_two_and_from_four_codes():
    at = lambda code: model_frequency(LAW, code, 25.0, 3.3)
    for codes in ((0, 32, 63), (0, 10, 32, 56, 63)):
        a, b = fit_ladder({code: at(code) for code in codes})
        assert a == pytest.approx(98.0, rel=1e-6)
        assert b == pytest.approx(171.0, rel=1e-6)


def test_ladder_fit_from_a_start_far_off():
    a, b = fit_ladder({code: ladder_ratio(140.0, 210.0, code) for code in (0, 32, 63)}, start=(100.0, 160.0))
    assert (a, b) == (pytest.approx(140.0, rel=1e-6), pytest.approx(210.0, rel=1e-6))


def test_ladder_fit_is_least_squares_across_a_bent_point():
    by_code = {code: ladder_ratio(98.0, 171.0, code) for code in (0, 10, 32, 56, 63)}
    by_code[10] *= 1.01
    a, b = fit_ladder(by_code)
    fitted = lambda code: ladder_ratio(a, b, code) / ladder_ratio(a, b, 32) * by_code[32]
    assert 0 < fitted(10) / by_code[10] - 1 + 0.01 < 0.01


@pytest.mark.parametrize("by_code", [{0: 2.0, 32: 1.0, 63: 3.0}, {0: 1.0, 32: 2.0, 63: 2.0},
                                     {0: 1.0, 32: math.nan, 63: 3.0}, {0: 0.0, 32: 1.0, 63: 2.0},
                                     {0: 1.0, 63: 2.0, 10: 1.5}, {0: 1.0, 32: 2.0}])
def test_ladder_fit_refuses_what_gives_no_ladder(by_code):
    with pytest.raises(FitError):
        fit_ladder(by_code)


def test_temperature_fit_recovers_both_coefficients_and_their_signs():
    for code in (10, 32, 56):
        f = lambda t: model_frequency(LAW, code, t, 3.3)
        tc1, tc2 = fit_temperature(f(-40.0), f(25.0), f(125.0), -40.0, 125.0)
        assert tc1 == pytest.approx(LAW[f"TC1_{code}"], rel=1e-9)
        assert tc2 == pytest.approx(LAW[f"TC2_{code}"], rel=1e-9)


def test_temperature_fit_needs_distinct_temperatures():
    with pytest.raises(FitError):
        fit_temperature(1.0, 1.0, 1.0, 25.0, 125.0)


def test_across_code_passes_its_nodes_and_bends_between_them():
    values = (1.0, 3.0, 2.0)
    assert [across_code(code, values) for code in (10, 32, 56)] == pytest.approx([1.0, 3.0, 2.0])
    assert across_code(21, values) > 2.0
    assert across_code(0, (0.0, 1.0, 2.0)) < 0


def test_supply_fit_is_the_slope_through_the_trim_supply():
    by_supply = {supply: model_frequency(LAW, 32, 25.0, supply) for supply in (2.7, 3.3, 3.6)}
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
