import numpy as np
import pytest

import power_up_post
from measure import MeasureError

SUPPLY = 3.3


def record(phase1_high, phase2_high, enable_high, stop=10e-6, step=0.1e-9):
    """Square waves built from lists of (start, end) high intervals."""
    time = np.arange(0, stop, step)

    def wave(intervals, level):
        values = np.zeros_like(time)
        for start, end in intervals:
            values[(time >= start) & (time < end)] = level
        return values

    return time, wave(phase1_high, SUPPLY), wave(phase2_high, SUPPLY), wave(enable_high, 1.2)


def clocked(start, end, period=20e-9, high=8.5e-9, delay=5e-9):
    return [(t + delay, t + delay + high) for t in np.arange(start, end - period, period)]


def test_clean_run_counts_cycles_and_finds_no_overlap():
    enable = [(2e-6, 3e-6), (4e-6, 5e-6)]
    phase1 = clocked(2e-6, 3e-6) + clocked(4e-6, 5e-6)
    phase2 = clocked(2e-6, 3e-6, delay=15e-9) + clocked(4e-6, 5e-6, delay=15e-9)
    time, ph1, ph2, en = record(phase1, phase2, enable)
    overlap, idle, cycles = power_up_post.figures(time, ph1, ph2, en, SUPPLY, 1.2, 0, 0.0)
    assert overlap == 0.0
    assert idle == 0.0
    assert cycles == len(clocked(2e-6, 3e-6))


def test_overlap_is_measured_in_nanoseconds():
    enable = [(2e-6, 3e-6), (4e-6, 5e-6)]
    phase1 = clocked(2e-6, 3e-6, high=12e-9)
    phase2 = clocked(2e-6, 3e-6, delay=15e-9)
    time, ph1, ph2, en = record(phase1, phase2, enable)
    overlap, _, _ = power_up_post.figures(time, ph1, ph2, en, SUPPLY, 1.2, 0, 0.0)
    assert overlap == pytest.approx(len(phase1) * 2.0, rel=0.1)


def test_a_phase_left_high_after_en_falls_is_idle_level_in_either_phase():
    enable = [(2e-6, 3e-6), (4e-6, 5e-6)]
    stuck = clocked(2e-6, 3e-6) + [(3.1e-6, 3.9e-6)]
    clean = clocked(2e-6, 3e-6, delay=15e-9)
    for phase1, phase2 in ((stuck, clean), (clean, stuck)):
        time, ph1, ph2, en = record(phase1, phase2, enable)
        _, idle, _ = power_up_post.figures(time, ph1, ph2, en, SUPPLY, 1.2, 0, 0.0)
        assert idle == pytest.approx(100.0)


def test_phases_before_a_late_vref_count_as_idle():
    enable = [(2e-6, 5e-6), (6e-6, 7e-6)]
    phase1 = [(2.1e-6, 2.2e-6)] + clocked(4e-6, 5e-6)
    time, ph1, ph2, en = record(phase1, clocked(4e-6, 5e-6, delay=15e-9), enable)
    _, idle, _ = power_up_post.figures(time, ph1, ph2, en, SUPPLY, 1.2, 1, 3e-6)
    assert idle == pytest.approx(100.0)
    _, idle, cycles = power_up_post.figures(time, ph1, ph2, en, SUPPLY, 1.2, 0, 0.0)
    assert idle == 0.0
    assert cycles == len(phase1)


def test_absent_vref_reports_no_cycles_and_judges_the_whole_run():
    enable = [(2e-6, 3e-6), (4e-6, 5e-6)]
    time, ph1, ph2, en = record([(8e-6, 8.1e-6)], [], enable)
    _, idle, cycles = power_up_post.figures(time, ph1, ph2, en, SUPPLY, 1.2, 2, 0.0)
    assert cycles is None
    assert idle == pytest.approx(100.0)


def test_en_never_high_fails():
    time, ph1, ph2, en = record([], [], [])
    with pytest.raises(MeasureError):
        power_up_post.figures(time, ph1, ph2, en, SUPPLY, 1.2, 0, 0.0)
