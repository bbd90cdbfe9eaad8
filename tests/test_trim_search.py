import pytest

import trim_search


def linear_counts(count_at_32, step=0.0116):
    """Counts of a ladder whose frequency rises by `step` per code around count_at_32 at code 32."""
    return lambda code: int(count_at_32 * (1 + step) ** (code - 32))


def test_window_count():
    assert trim_search.window_count(50e6) == 512
    assert trim_search.window_count(25e6) == 256
    assert trim_search.window_count(50.1e6) == 513
    with pytest.raises(ValueError):
        trim_search.window_count(float("nan"))
    with pytest.raises(ValueError):
        trim_search.window_count(-1.0)


@pytest.mark.parametrize("slow", [0.75, 0.9, 1.0, 1.1, 1.3])
def test_search_lands_nearest(slow):
    base = 512 * slow
    count_at = linear_counts(base)
    code, trials = trim_search.search(count_at)
    best = min(range(64), key=lambda c: (abs(count_at(c) - 512), c))
    assert code == best
    assert 7 <= len(trials) <= 8


def test_first_trial_is_code_32_and_bits_fall_in_order():
    code, trials = trim_search.search(lambda c: 600 if c >= 32 else 500)
    assert [c for c, _ in trials[:6]] == [32, 16, 24, 28, 30, 31]
    assert code == 31


def test_keep_when_count_at_most_512():
    code, trials = trim_search.search(lambda c: 512 if c <= 40 else 513)
    assert code == 40


def test_nearer_of_code_and_next_by_signed_distance():
    # code 20 lands 510 (distance -2); code 21 gives 513 (+1): 21 is nearer
    counts = {c: (400 + 5 * c if c <= 20 else 513 + 3 * (c - 21)) for c in range(64)}
    counts[20] = 510
    code, trials = trim_search.search(counts.__getitem__)
    assert code == 21
    # the other order: code 20 at 511 (-1), code 21 at 514 (+2): keep 20
    counts[20], counts[21] = 511, 514
    code, _ = trim_search.search(counts.__getitem__)
    assert code == 20


def test_saturates_at_63():
    code, trials = trim_search.search(lambda c: 300)
    assert code == 63
    assert trials[-1][0] == 63


def test_code_zero_gets_its_own_window():
    # every trial too fast: code 0 is measured, and 0 (600) loses to nothing nearer
    code, trials = trim_search.search(lambda c: 600 + c)
    assert [c for c, _ in trials] == [32, 16, 8, 4, 2, 1, 0, 1]
    assert code == 0


def test_bad_count_fails():
    with pytest.raises(ValueError):
        trim_search.search(lambda c: None)
    with pytest.raises(ValueError):
        trim_search.search(lambda c: -5)
