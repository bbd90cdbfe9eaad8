import math

import numpy as np
import pytest

import clock
from measure import MeasureError

PERIOD = 20e-9
STEP = 1e-6
STOP = STEP + clock.STEP_WATCH_US * 1e-6


def exponential_cycles(amplitude, tau, start=STEP, stop=STOP):
    """Cycle ends and periods of a ring whose period settles as PERIOD (1 + amplitude exp(-t / tau))."""
    ends, periods, edge = [], [], start
    while True:
        period = PERIOD * (1 + amplitude * math.exp(-(edge - start) / tau))
        if edge + period > stop:
            break
        edge += period
        ends.append(edge)
        periods.append(period)
    return np.array(ends), np.array(periods)


def expected(amplitude, tau):
    """End of the last cycle that begins while the excess exceeds STEP_BAND."""
    ends, periods = exponential_cycles(amplitude, tau)
    outside = np.abs(periods / PERIOD - 1) > clock.STEP_BAND
    return ends[outside][-1] - STEP


@pytest.mark.parametrize("tau", [30e-9, 50e-9])
def test_an_exponential_step_settles_where_its_excess_meets_the_band(tau):
    ends, periods = exponential_cycles(0.2, tau)
    settle = clock.settling_time(ends, periods, STEP, STOP)
    assert settle == pytest.approx(expected(0.2, tau), abs=1e-12)
    assert settle == pytest.approx(tau * math.log(0.2 / clock.STEP_BAND), abs=PERIOD * 1.3)


def test_a_slower_step_reads_longer_and_the_sign_does_not_matter():
    fast = clock.settling_time(*exponential_cycles(-0.2, 40e-9), STEP, STOP)
    slow = clock.settling_time(*exponential_cycles(-0.2, 60e-9), STEP, STOP)
    assert slow > 1.3 * fast


def test_cycles_before_the_step_are_left_out():
    before_ends = np.array([STEP - 20e-9, STEP + 5e-9])
    before_periods = np.array([PERIOD * 1.5, PERIOD * 1.5])
    ends, periods = exponential_cycles(0.2, 40e-9)
    settle = clock.settling_time(np.concatenate([before_ends, ends]), np.concatenate([before_periods, periods]),
                                 STEP, STOP)
    assert settle == pytest.approx(expected(0.2, 40e-9), abs=1e-12)


def test_a_step_still_settling_at_the_end_of_the_watch_fails():
    with pytest.raises(MeasureError, match="still"):
        clock.settling_time(*exponential_cycles(0.2, 400e-9), STEP, STOP)


def test_too_few_cycles_fail():
    ends, periods = exponential_cycles(0.2, 40e-9, stop=STEP + 50e-9)
    with pytest.raises(MeasureError, match="whole cycles"):
        clock.settling_time(ends, periods, STEP, STEP + 50e-9)


def test_the_trial_windows_fit_inside_trim_sars_gap():
    assert clock.SETTLE_US + clock.RETRIES * clock.TRIAL_US == pytest.approx(clock.GAP_US)
