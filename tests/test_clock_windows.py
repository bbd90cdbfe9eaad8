import numpy as np
import pytest

import clock

# periods (ps) of one trial window at code 31, mismatch sample 3 at typ, 25 C and 3.3 V: the first
# whole cycle after the transient's stop reads 7 ps long, the others within 2 ps of each other
SAMPLE_PERIODS_PS = [20006.85, 19999.19, 20000.48, 20000.26, 20000.10]
START = 1.25e-6


def edges_from(periods_ps, offset=3e-9):
    return START + offset + np.concatenate([[0.0], np.cumsum(np.array(periods_ps) * 1e-12)])


def test_the_first_edge_is_dropped_where_four_remain():
    edges = edges_from(SAMPLE_PERIODS_PS)
    kept = clock.window_edges(edges, START, edges[-1] + 1e-12)
    assert kept.size == edges.size - 1
    assert kept[0] == edges[1]


def test_a_window_of_four_edges_keeps_them_all():
    edges = edges_from(SAMPLE_PERIODS_PS[:3])
    assert clock.window_edges(edges, START, edges[-1] + 1e-12).size == 4


def test_edges_outside_the_window_are_left_out():
    edges = edges_from(SAMPLE_PERIODS_PS)
    kept = clock.window_edges(edges, edges[1] - 1e-12, edges[-2] + 1e-12)
    assert list(kept) == list(edges[1:-1])


def test_the_restart_cycle_no_longer_reads_as_settling():
    edges = clock.window_edges(edges_from(SAMPLE_PERIODS_PS), START, 2e-6)
    periods = np.diff(edges)
    assert abs(periods[0] / periods[-1] - 1) < clock.PERIOD_DRIFT
    whole = np.diff(edges_from(SAMPLE_PERIODS_PS))
    assert abs(whole[0] / whole[-1] - 1) > clock.PERIOD_DRIFT


def test_a_settling_window_still_reads_as_settling():
    settling = [20060.0, 20040.0, 20025.0, 20015.0, 20008.0]
    periods = np.diff(clock.window_edges(edges_from(settling), START, 2e-6))
    assert abs(periods[0] / periods[-1] - 1) > clock.PERIOD_DRIFT


@pytest.mark.parametrize("periods_ps", [[20000.0] * 4, [25000.0, 24000.0, 23000.0, 22000.0]])
def test_frequency_of_the_kept_edges(periods_ps):
    kept = clock.window_edges(edges_from(periods_ps), START, 2e-6)
    frequency = (kept.size - 1) / (kept[-1] - kept[0])
    assert frequency == pytest.approx(1 / np.mean(np.array(periods_ps[1:]) * 1e-12), rel=1e-9)
