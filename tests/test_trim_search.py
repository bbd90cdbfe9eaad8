import pytest

import trim_search
from trim_search import code_of, position


STEP = 0.0082


def ladder_frequency(frequency_at_reset, place):
    return frequency_at_reset * (1 + STEP) ** (place - 64)


def ladder(frequency_at_reset):
    """count_at of a ladder whose frequency rises by STEP per position from frequency_at_reset at position 64."""
    def count_at(code, windows):
        return trim_search.window_count(ladder_frequency(frequency_at_reset, position(code)), windows)
    return count_at


def by_position(one_window, two_windows=None):
    """count_at from one-window counts by ladder position; two windows give twice the count unless
    two_windows has the code."""
    def count_at(code, windows):
        if windows == 1:
            return one_window(position(code))
        if two_windows and code in two_windows:
            return two_windows[code]
        return 2 * one_window(position(code))
    return count_at


def threshold(boundary, low=512, high=513):
    """One window counts `low` up to ladder position `boundary` and `high` above it."""
    return lambda place: low if place <= boundary else high


def codes(trials):
    return [code for code, _, _ in trials]


def test_codes_and_positions():
    assert trim_search.RESET_CODE == 96
    assert position(trim_search.RESET_CODE) == 64
    assert position(code_of(0, 0)) == 0
    assert position(code_of(1, 0)) == 32
    assert position(code_of(2, 17)) == 81
    assert position(code_of(3, 63)) == 159
    assert code_of(2, 16) == 144
    assert trim_search.split(211) == (3, 19)
    for bad in (-1, 256):
        with pytest.raises(ValueError):
            trim_search.split(bad)
    for bad in ((4, 0), (-1, 0), (0, 64), (0, -1)):
        with pytest.raises(ValueError):
            code_of(*bad)


def test_window_count():
    assert trim_search.window_count(50e6) == 512
    assert trim_search.window_count(25e6) == 256
    assert trim_search.window_count(50.1e6) == 513
    assert trim_search.window_count(50e6, 2) == 1024
    assert trim_search.window_count(50.05e6, 2) == 1025
    assert trim_search.window_count(49.99e6, 2) == 1023
    for bad in (float("nan"), float("inf"), -1.0, 0.0):
        with pytest.raises(ValueError):
            trim_search.window_count(bad)


@pytest.mark.parametrize("at_reset", [35e6, 39e6, 45e6, 50e6, 51e6, 60e6, 70e6, 80e6])
def test_search_lands_nearest_over_two_windows(at_reset):
    count_at = ladder(at_reset)
    code, trials = trim_search.search(count_at)
    best = min(range(160), key=lambda place: (abs(trim_search.window_count(
        ladder_frequency(at_reset, place), 2) - 1024), place))
    assert position(code) == best
    assert [windows for _, windows, _ in trials] == [1] * 8 + [2, 2]


def test_ranges_of_the_corners():
    # about 39, 51 and 70 MHz at the reset code land in ranges 2, 1 and 0, and 30 MHz in range 3
    for at_reset, range_code in ((39e6, 2), (51e6, 1), (70e6, 0), (30e6, 3)):
        code, _ = trim_search.search(ladder(at_reset))
        assert code >> 6 == range_code


def test_first_trials_are_the_range_bits_with_fine_16():
    # too fast at 80 and above: bit 1 dropped, bit 0 tried at 80
    code, trials = trim_search.search(by_position(threshold(79, 500, 600)))
    assert codes(trials)[:3] == [144, 80, 96]
    assert code >> 6 == 1
    # slow at 80, fast at 112: bit 1 kept, bit 0 tried at 208 and dropped
    code, trials = trim_search.search(by_position(threshold(111, 500, 600)))
    assert codes(trials)[:3] == [144, 208, 160]
    assert code >> 6 == 2
    assert all(windows == 1 for _, windows, _ in trials[:8])


@pytest.mark.parametrize("boundary, range_code", [(47, 0), (48, 1), (79, 1), (80, 2), (111, 2), (112, 3)])
def test_range_bits_keep_at_most_512(boundary, range_code):
    code, trials = trim_search.search(by_position(threshold(boundary)))
    second = 112 if boundary >= 80 else 48
    assert trials[:2] == [(144, 1, 512 if boundary >= 80 else 513),
                          (code_of(second // 32, 16), 1, 512 if boundary >= second else 513)]
    assert code >> 6 == range_code
    assert position(code) == boundary


def test_fine_steps_fall_in_order_within_the_range():
    code, trials = trim_search.search(by_position(threshold(100, 500, 600)))
    assert codes(trials)[:8] == [144, 208, 160, 176, 168, 164, 166, 165]
    assert code == code_of(2, 36)


def test_fine_keep_when_count_at_most_512():
    code, _ = trim_search.search(by_position(threshold(90)))
    assert code == code_of(2, 26)
    code, _ = trim_search.search(by_position(threshold(90, 511, 512)))
    assert code == code_of(3, 63)
    code, _ = trim_search.search(by_position(threshold(90, 513, 514)))
    assert code == code_of(0, 0)


def test_last_compare_uses_two_windows():
    # one window can't tell {2,20} from {2,21}; two windows can: 1023 (-1) against 1026 (+2) keeps {2,20}
    code, trials = trim_search.search(by_position(threshold(84), {code_of(2, 20): 1023, code_of(2, 21): 1026}))
    assert trials[-2:] == [(code_of(2, 20), 2, 1023), (code_of(2, 21), 2, 1026)]
    assert code == code_of(2, 20)


@pytest.mark.parametrize("lower, upper, nearer", [
    (1020, 1026, "upper"), (1022, 1027, "lower"),     # either side of 1024, unequal both ways
    (1021, 1028, "lower"), (1019, 1027, "upper"),
    (1018, 1022, "upper"), (1022, 1018, "lower"),     # both below
    (1030, 1027, "upper"), (1027, 1030, "lower"),     # both above
    (1536, 1025, "upper"), (1023, 512, "lower"),      # far from the target
])
def test_nearer_by_signed_distance(lower, upper, nearer):
    base = code_of(1, 40)
    code, trials = trim_search.search(by_position(threshold(position(base)), {base: lower, base + 1: upper}))
    assert trials[-2:] == [(base, 2, lower), (base + 1, 2, upper)]
    assert code == (base + 1 if nearer == "upper" else base)


@pytest.mark.parametrize("lower, upper", [(1022, 1026), (1026, 1022), (1030, 1030), (1024, 1024)])
def test_tie_keeps_the_lower_code(lower, upper):
    base = code_of(3, 30)
    code, _ = trim_search.search(by_position(threshold(position(base)), {base: lower, base + 1: upper}))
    assert code == base


def test_saturates_at_fine_63():
    code, trials = trim_search.search(lambda code, windows: 300 * windows)
    assert code == 255
    assert codes(trials) == [144, 208, 224, 240, 248, 252, 254, 255]
    assert all(windows == 1 for _, windows, _ in trials)


def test_saturates_at_fine_63_in_a_lower_range():
    # range 1 by its trials, then every fine code slow: no last compare at {1,63}
    def count_at(code, windows):
        if code in (code_of(2, 16),):
            return 513 * windows
        return 500 * windows
    code, trials = trim_search.search(count_at)
    assert code == code_of(1, 63)
    assert len(trials) == 8


def test_fine_62_compares_with_63():
    code, trials = trim_search.search(by_position(threshold(158), {code_of(3, 62): 1020, code_of(3, 63): 1026}))
    assert trials[-2:] == [(254, 2, 1020), (255, 2, 1026)]
    assert code == 255


def test_code_zero_gets_its_windows():
    # every trial too fast: {0,0} is measured in the last compare and kept
    code, trials = trim_search.search(lambda code, windows: windows * (600 + position(code)))
    assert codes(trials) == [144, 80, 32, 16, 8, 4, 2, 1, 0, 1]
    assert [windows for _, windows, _ in trials[-2:]] == [2, 2]
    assert code == 0


def test_fine_zero_of_a_higher_range_gets_its_windows():
    # {2,16} counts 512 as a range trial and 513 as a fine trial, as an asynchronous window can, so
    # every fine trial is dropped and {2,0} is measured in the last compare
    seen = []

    def count_at(code, windows):
        seen.append(code)
        if code == code_of(2, 16):
            return 512 if seen.count(code) == 1 else 513
        return 520 * windows + (8 if code == code_of(2, 1) else 0)
    code, trials = trim_search.search(count_at)
    assert codes(trials)[:2] == [144, 208]
    assert codes(trials)[-2:] == [code_of(2, 0), code_of(2, 1)]
    assert code == code_of(2, 0)


@pytest.mark.parametrize("bad", [None, -5, 512.0, "512", 512.5])
def test_bad_count_fails(bad):
    with pytest.raises(ValueError):
        trim_search.search(lambda code, windows: bad)


def test_bad_count_in_the_last_compare_fails():
    with pytest.raises(ValueError):
        trim_search.search(by_position(threshold(84), {code_of(2, 21): None}))


def test_missing_count_fails():
    table = {code_of(2, 16): 512}
    with pytest.raises(KeyError):
        trim_search.search(lambda code, windows: table[code] * windows)


def test_boolean_count_fails():
    # True is an int to Python, and would pass as a count of 1
    with pytest.raises(ValueError):
        trim_search.search(lambda code, windows: True)


def test_code_at_a_position_is_in_the_highest_range_that_reaches_it():
    assert [trim_search.code_at(place) for place in (0, 31, 32, 64, 95, 96, 159)] == [0, 31, 64, 128, 159, 192, 255]
    assert [trim_search.position(trim_search.code_at(place)) for place in range(160)] == list(range(160))
    for place in (-1, 160):
        with pytest.raises(ValueError):
            trim_search.code_at(place)
