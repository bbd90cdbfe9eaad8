import pytest

import trim_search


def ladder(frequency_at_32, step=0.0134):
    """count_at of a ladder whose frequency rises by `step` per code from frequency_at_32 at code 32."""
    def count_at(code, windows):
        return trim_search.window_count(frequency_at_32 * (1 + step) ** (code - 32), windows)
    return count_at


def from_table(one_window, two_windows=None):
    """count_at from tables of counts; two windows default to twice one window's count."""
    def count_at(code, windows):
        if windows == 1:
            return one_window[code]
        if two_windows and code in two_windows:
            return two_windows[code]
        return 2 * one_window[code]
    return count_at


def test_window_count():
    assert trim_search.window_count(50e6) == 512
    assert trim_search.window_count(25e6) == 256
    assert trim_search.window_count(50.1e6) == 513
    assert trim_search.window_count(50e6, 2) == 1024
    assert trim_search.window_count(50.05e6, 2) == 1025
    assert trim_search.window_count(49.99e6, 2) == 1023
    with pytest.raises(ValueError):
        trim_search.window_count(float("nan"))
    with pytest.raises(ValueError):
        trim_search.window_count(-1.0)


@pytest.mark.parametrize("at_32", [35e6, 45e6, 50e6, 51.3e6, 60e6, 70e6])
def test_search_lands_nearest_over_two_windows(at_32):
    count_at = ladder(at_32)
    code, trials = trim_search.search(count_at)
    best = min(range(64), key=lambda c: (abs(count_at(c, 2) - 1024), c))
    assert code == best
    assert [windows for _, windows, _ in trials] == [1] * 6 + [2, 2]


def test_first_trial_is_code_32_and_bits_fall_in_order():
    code, trials = trim_search.search(lambda c, w: w * (600 if c >= 32 else 500))
    assert [c for c, _, _ in trials[:6]] == [32, 16, 24, 28, 30, 31]
    assert code == 31


def test_keep_when_count_at_most_512():
    code, trials = trim_search.search(lambda c, w: w * (512 if c <= 40 else 513))
    assert code == 40


def test_last_compare_uses_two_windows():
    # one window can't tell 20 from 21, two windows can: 1023 (-1) against 1026 (+2) keeps 20
    one = {c: (400 + 5 * c if c <= 20 else 513 + 3 * (c - 21)) for c in range(64)}
    one[20] = 511
    code, trials = trim_search.search(from_table(one, {20: 1023, 21: 1026}))
    assert trials[-2:] == [(20, 2, 1023), (21, 2, 1026)]
    assert code == 20


def test_nearer_by_signed_distance_in_both_orders():
    one = {c: (400 + 5 * c if c <= 20 else 513 + 3 * (c - 21)) for c in range(64)}
    one[20] = 510
    code, _ = trim_search.search(from_table(one, {20: 1020, 21: 1026}))
    assert code == 21
    code, _ = trim_search.search(from_table(one, {20: 1022, 21: 1027}))
    assert code == 20


def test_tie_keeps_the_lower_code():
    one = {c: (400 + 5 * c if c <= 20 else 513 + 3 * (c - 21)) for c in range(64)}
    code, _ = trim_search.search(from_table(one, {20: 1022, 21: 1026}))
    assert code == 20


def test_saturates_at_63():
    code, trials = trim_search.search(lambda c, w: 300 * w)
    assert code == 63
    assert trials[-1][0] == 63


def test_code_zero_gets_its_windows():
    # every trial too fast: code 0 is measured in the last compare and kept
    code, trials = trim_search.search(lambda c, w: w * (600 + c))
    assert [c for c, _, _ in trials] == [32, 16, 8, 4, 2, 1, 0, 1]
    assert trials[-2][1] == 2
    assert code == 0


def test_bad_count_fails():
    with pytest.raises(ValueError):
        trim_search.search(lambda c, w: None)
    with pytest.raises(ValueError):
        trim_search.search(lambda c, w: -5)
