import numpy as np
import pytest

import clock
from measure import MeasureError


class FakeSession:
    def __init__(self, time, rail):
        self.vectors = {"time": np.asarray(time), "v(xdut.vdd_int)": np.asarray(rail)}

    def vector(self, name):
        return self.vectors[name]


TIME = np.linspace(0, 100e-9, 11)


def test_a_flat_rail_at_the_reference_passes():
    clock.check_start(FakeSession(TIME, np.full(11, 1.2006)), 50e-9)


def test_a_rail_still_moving_before_en_fails():
    rail = 1.2 + np.linspace(0, 1e-3, 11)
    with pytest.raises(MeasureError, match="not settled"):
        clock.check_start(FakeSession(TIME, rail), 50e-9)


def test_only_the_samples_before_en_count():
    rail = np.where(TIME <= 50e-9, 1.2, 1.15)
    clock.check_start(FakeSession(TIME, rail), 50e-9)


@pytest.mark.parametrize("level", [0.3, 1.26, 3.3])
def test_a_rail_away_from_the_reference_fails(level):
    with pytest.raises(MeasureError):
        clock.check_start(FakeSession(TIME, np.full(11, level)), 50e-9)


def test_no_sample_before_en_fails():
    with pytest.raises(MeasureError, match="no vdd_int"):
        clock.check_start(FakeSession(TIME + 1e-6, np.full(11, 1.2)), 50e-9)


THRESHOLD = 513 / 10.24e-6


@pytest.mark.parametrize("measured", [49.0e6, 51.2e6])
def test_a_short_window_well_to_either_side_decides(measured):
    assert clock.clear_of(measured, THRESHOLD, 0.0005)


@pytest.mark.parametrize("measured", [49.9e6, 50.3e6])
def test_a_short_window_near_the_threshold_does_not(measured):
    assert not clock.clear_of(measured, THRESHOLD, 0.0)


@pytest.mark.parametrize("settling", [0.007, -0.007])
def test_a_short_window_still_settling_does_not(settling):
    assert clock.clear_of(48.9e6, THRESHOLD, 0.0)
    assert not clock.clear_of(48.9e6, THRESHOLD, settling)


def test_no_decision_from_a_missing_frequency():
    with pytest.raises(MeasureError):
        clock.clear_of(float("nan"), THRESHOLD, 0.0)
