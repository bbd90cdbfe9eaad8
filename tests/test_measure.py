from pathlib import Path

import numpy as np
import pytest

import measure
from measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"


def square(period, high, delay=0.0, cycles=20, supply=1.0, edge=50e-12, points=4000):
    """Trapezoid wave: rises at delay + k*period, stays high for `high` (between 50% points)."""
    time = np.linspace(0, cycles * period, points * cycles // 10)
    phase = np.mod(time - delay + edge / 2, period)
    wave = np.clip(phase / edge, 0, 1) * supply
    fall = np.clip((phase - high) / edge, 0, 1) * supply
    return time, np.clip(wave - fall, 0, supply)


def test_frequency_of_known_square():
    time, wave = square(20e-9, 9e-9)
    assert measure.frequency(time, wave, 0.5) == pytest.approx(50e6, rel=1e-4)


def test_frequency_catches_half_rate():
    time, wave = square(40e-9, 18e-9)
    assert measure.frequency(time, wave, 0.5) == pytest.approx(25e6, rel=1e-4)


def test_rising_and_falling_crossings_differ():
    time, wave = square(20e-9, 5e-9, delay=2e-9)
    rise = measure.crossings(time, wave, 0.5, 1)
    fall = measure.crossings(time, wave, 0.5, -1)
    assert rise[0] == pytest.approx(2e-9, abs=20e-12)
    assert fall[0] == pytest.approx(7e-9, abs=20e-12)


def test_phase_figures_known_answer():
    period, high, gap = 20e-9, 8.5e-9, 1.5e-9
    time, first = square(period, high, delay=0.0, supply=3.3)
    _, second = square(period, high - 0.2e-9, delay=high + gap, supply=3.3)
    figures = measure.phase_figures(time, first, second, 3.3)
    assert figures["duty1_pct"] == pytest.approx(42.5, abs=0.05)
    assert figures["duty2_pct"] == pytest.approx(41.5, abs=0.05)
    assert figures["high_diff_ns"] == pytest.approx(0.2, abs=0.01)
    assert figures["gap12_ns"] == pytest.approx(1.5, abs=0.01)
    assert figures["gap21_ns"] == pytest.approx(20 - 8.5 - 1.5 - 8.3, abs=0.01)


def test_phase_figures_sign_follows_order():
    period = 20e-9
    time, first = square(period, 8.0e-9, supply=3.3)
    _, second = square(period, 8.6e-9, delay=9.5e-9, supply=3.3)
    forward = measure.phase_figures(time, first, second, 3.3)
    backward = measure.phase_figures(time, second, first, 3.3)
    assert forward["high_diff_ns"] == pytest.approx(-0.6, abs=0.01)
    assert backward["high_diff_ns"] == pytest.approx(0.6, abs=0.01)
    assert forward["gap12_ns"] == pytest.approx(backward["gap21_ns"], abs=1e-3)


def test_gap_takes_the_worst_cycle():
    time, first = square(20e-9, 8e-9, supply=1.0)
    _, second = square(20e-9, 8e-9, delay=9.5e-9, supply=1.0)
    narrow = second.copy()
    shift = (time > 60e-9) & (time < 70e-9)
    # one late ph1 fall: ph1 stays high 0.8 ns longer in its fourth cycle
    first = np.where(shift & (time < 68.8e-9) & (time > 65e-9), 1.0, first)
    figures = measure.phase_figures(time, first, narrow, 1.0)
    assert figures["gap12_ns"] == pytest.approx(0.7, abs=0.03)


def test_overlap_time():
    time, first = square(20e-9, 12e-9)
    _, second = square(20e-9, 12e-9, delay=10e-9)
    assert measure.overlap_time(time, first, second, 0.5) == pytest.approx(20 * 4e-9, rel=0.005)
    _, apart = square(20e-9, 6e-9, delay=13e-9)
    assert measure.overlap_time(time, first, apart, 0.1) == 0.0


def test_last_exit_settles_before_and_after_reference():
    time = np.linspace(0, 100e-6, 10001)
    value = 1 - np.exp(-time / 5e-6)
    exit_time = measure.last_exit(time, value, 1.0, 0.02)
    assert exit_time == pytest.approx(5e-6 * np.log(50), rel=1e-3)
    assert measure.settle_after(time, value, 1.0, 0.02, 1e-6) == pytest.approx(exit_time - 1e-6, rel=1e-3)
    assert measure.settle_after(time, value, 1.0, 0.02, 50e-6) == 0.0


def test_last_exit_from_above():
    time = np.linspace(0, 10e-6, 1001)
    value = 1 + 0.5 * np.exp(-time / 1e-6)
    assert measure.last_exit(time, value, 1.0, 0.02) == pytest.approx(1e-6 * np.log(25), rel=1e-3)


def test_never_settled_fails():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(MeasureError):
        measure.last_exit(time, np.zeros_like(time), 1.0, 0.02)


def clock_from_edges(edges, high=5e-9, edge=20e-12):
    points = []
    for start in edges:
        points += [(start, 0.0), (start + edge, 1.0), (start + high, 1.0), (start + high + edge, 0.0)]
    time, wave = zip(*points)
    return np.array(time), np.array(wave)


def test_frequency_settle_known_answer():
    edges = [0.0]
    while edges[-1] < 4e-6:
        edges.append(edges[-1] + (24e-9 if edges[-1] < 1e-6 else 20e-9))
    time, wave = clock_from_edges(edges)
    settle, final = measure.frequency_settle(time, wave, 0.5, 0.0)
    assert final == pytest.approx(50e6, rel=1e-6)
    last_slow_end = max(edge for edge in edges if edge <= 1e-6 + 24e-9)
    assert settle == pytest.approx(last_slow_end, abs=20e-12)


def test_frequency_settle_from_enable_time():
    edges = [0.5e-6 + 20e-9 * k for k in range(200)]
    time, wave = clock_from_edges(edges)
    settle, _ = measure.frequency_settle(time, wave, 0.5, 0.3e-6)
    assert settle == pytest.approx(0.2e-6, abs=20e-12)


def test_frequency_still_moving_fails():
    edges = [0.0]
    for k in range(200):
        edges.append(edges[-1] + 20e-9 * (1 + 0.005 * k))
    time, wave = clock_from_edges(edges)
    with pytest.raises(MeasureError):
        measure.frequency_settle(time, wave, 0.5, 0.0)


def test_missing_and_garbled_files_fail():
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / "no_such_file.dat", 1)
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / "garbled.dat", 1)
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / "settle_ramp.dat", 2)


def test_known_file_reads():
    time, (value,) = measure.read_wrdata(CASES / "settle_ramp.dat", 1)
    assert time[-1] == pytest.approx(30e-6)
    assert measure.settle_after(time, value, 1.0, 0.02, 1e-6) == pytest.approx(3e-6, abs=0.2e-6)


def test_too_few_edges_fail():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(MeasureError):
        measure.frequency(time, np.zeros_like(time), 0.5)
    with pytest.raises(MeasureError):
        measure.frequency(time[:5], np.zeros(4), 0.5)


def test_overlap_time_counts_an_overlap_between_samples():
    time = np.array([0.0, 10e-9, 20e-9])
    first = np.array([1.0, 0.0, 0.0])
    second = np.array([0.0, 1.0, 0.0])
    # first is above 0.1 until 9 ns, second from 1 ns to 19 ns
    assert measure.overlap_time(time, first, second, 0.1) == pytest.approx(8e-9, rel=1e-6)
    assert measure.overlap_time(time, second, first, 0.1) == pytest.approx(8e-9, rel=1e-6)


def test_high_intervals_open_ends():
    time = np.linspace(0, 4, 5)
    values = np.array([1.0, 0.0, 1.0, 1.0, 1.0])
    intervals = measure.high_intervals(time, values, 0.5)
    assert intervals == [(0.0, pytest.approx(0.5)), (pytest.approx(1.5), 4.0)]


def test_peak_within_picks_highest_window_in_both_orders():
    time = np.linspace(0, 10, 11)
    values = np.array([0, 0.2, 0, 0, 0, 0, 0, 0.7, 0, 0, 0], dtype=float)
    assert measure.peak_within(time, values, [(0, 3), (6, 8)]) == pytest.approx(0.7)
    assert measure.peak_within(time, values, [(6, 8), (0, 3)]) == pytest.approx(0.7)
    assert measure.peak_within(time, values, [(0, 3)]) == pytest.approx(0.2)


def test_peak_within_refuses_an_empty_window():
    time = np.linspace(0, 10, 11)
    with pytest.raises(measure.MeasureError):
        measure.peak_within(time, time, [(3.2, 3.8)])
    with pytest.raises(measure.MeasureError):
        measure.peak_within(time, time, [])


def test_path_skew_known_answer_and_sign():
    time, core = square(20e-9, 9e-9, delay=1e-9)
    _, slow_rise = square(20e-9, 8.7e-9, delay=1.5e-9)    # rises 0.5 ns late, falls 0.2 ns late
    assert measure.path_skew(time, core, slow_rise, 0.5, 0.5) == pytest.approx(0.3e-9, abs=20e-12)
    _, slow_fall = square(20e-9, 9.6e-9, delay=1.2e-9)    # rises 0.2 ns late, falls 0.8 ns late
    assert measure.path_skew(time, core, slow_fall, 0.5, 0.5) == pytest.approx(-0.6e-9, abs=20e-12)


def test_path_skew_needs_output_edges():
    time, core = square(20e-9, 9e-9)
    with pytest.raises(MeasureError):
        measure.path_skew(time, core, np.zeros_like(time), 0.5, 0.5)


def test_cycle_means_follow_a_ramp_under_ripple():
    time, clock = square(20e-9, 10e-9, cycles=10, points=20000)
    # samples crowded near the start of each cycle must not bias the time average
    extra = (20e-9 * np.arange(10)[:, None] + 0.5e-9 + np.linspace(0, 1e-9, 40)[None, :]).ravel()
    crowded = np.unique(np.concatenate([time, extra]))
    rail = 1.2 + 1e5 * crowded + 0.01 * np.sin(2 * np.pi * crowded / 20e-9)
    means = measure.cycle_means(crowded, rail, np.interp(crowded, time, clock), 0.5)
    assert means.size == 9
    middles = 10e-9 + 20e-9 * np.arange(9)
    assert means == pytest.approx(1.2 + 1e5 * middles, abs=2e-6)


def test_cycle_means_need_two_edges():
    time, clock = square(20e-9, 10e-9, cycles=1)
    with pytest.raises(MeasureError):
        measure.cycle_means(time, np.ones_like(time), clock, 0.5, start=5e-9)
