import numpy as np
import pytest

from spectrum import SpectrumError, highest_band, lines, pulses, reduction_db

F0 = 50e6


def steady(cycles, frequency=F0, duty=0.43):
    rises = np.arange(cycles) / frequency
    return rises, rises + duty / frequency, 0.0, cycles / frequency


def triangle(periods, levels=32, cycles_per_level=32, step=0.00125, duty=0.43):
    """ph1 edges of a sweep from level 0 up to levels - 1 and back, one level every cycles_per_level cycles."""
    sweep = list(range(levels)) + list(range(levels - 2, 0, -1))
    rises, falls, now = [], [], 0.0
    for _ in range(periods):
        for level in sweep:
            period = 1 / (F0 * (1 + step * (level - levels / 2)))
            for _ in range(cycles_per_level):
                rises.append(now)
                falls.append(now + duty * period)
                now += period
    return np.array(rises), np.array(falls), 0.0, now


def test_steady_tone_against_itself_is_zero_db():
    record = steady(4000)
    assert reduction_db(record, record, F0, 1e6) == pytest.approx(0.0, abs=1e-9)


def test_steady_tone_holds_one_line_through_the_window():
    rises, falls, start, stop = steady(4000)
    frequencies, powers = lines(rises, falls, start, stop, F0 - 1e6, F0 + 1e6)
    strongest = np.argsort(powers)[-3:]
    assert np.all(np.abs(frequencies[strongest] - F0) <= 1.01 / (stop - start))
    assert powers[strongest].sum() / powers.sum() > 0.999


def test_triangle_sweep_of_31_levels_near_ten_db():
    # eight periods of 62 steps of 0.125% at 32 cycles a level, a sweep at 25.2 kHz; summing the line spectrum of the
    # plan's 64-step sweep at 24.4 kHz gave 10.4 dB
    reduction = reduction_db(triangle(8), steady(4000), F0, 1.5e6)
    assert 9.5 < reduction < 11.0


def test_band_wider_than_the_lines_given_fails():
    with pytest.raises(SpectrumError):
        highest_band(np.array([0.0, 1e3, 2e3]), np.ones(3), band_hz=120e3)


def test_unpaired_edges_fail():
    with pytest.raises(SpectrumError):
        pulses([0.0, 1.0], [0.5, 0.7], 0.0, 2.0)
