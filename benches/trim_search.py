"""The trim search of trim_sar, driven by any count source."""

import math

TARGET_HZ = 50e6
WINDOW_PERIODS = 512
WINDOW_S = WINDOW_PERIODS / TARGET_HZ
FINAL_WINDOWS = 2

# code[7:6] is the range and code[5:0] the fine code; a range step is worth RANGE_STEP fine codes
FINE_CODES = 64
TOP_FINE = FINE_CODES - 1
TOP_RANGE = 3
RANGE_STEP = 32
RANGE_FINE = 16
RESET_CODE = 1 * FINE_CODES + 32


def code_of(range_code, fine):
    if not (0 <= range_code <= TOP_RANGE and 0 <= fine <= TOP_FINE):
        raise ValueError(f"no code for range {range_code}, fine code {fine}")
    return range_code * FINE_CODES + fine


def split(code):
    """(range, fine code) of an 8-bit code."""
    if not 0 <= code < (TOP_RANGE + 1) * FINE_CODES:
        raise ValueError(f"code {code} is not an 8-bit code")
    return divmod(code, FINE_CODES)


def position(code):
    """The code's place on the ladder, RANGE_STEP fine codes a range: 0 to 159."""
    range_code, fine = split(code)
    return RANGE_STEP * range_code + fine


def code_at(place):
    """A code at this ladder position, in the highest range that reaches it."""
    if not 0 <= place <= RANGE_STEP * TOP_RANGE + TOP_FINE:
        raise ValueError(f"no code at ladder position {place}")
    range_code = min(int(place) // RANGE_STEP, TOP_RANGE)
    return code_of(range_code, int(place) - RANGE_STEP * range_code)


def window_count(frequency_hz, windows=1):
    """Rising clk_trim edges that `windows` back-to-back windows of 512 target periods see at this frequency."""
    if not (math.isfinite(frequency_hz) and frequency_hz > 0):
        raise ValueError(f"no count from frequency {frequency_hz}")
    return math.floor(frequency_hz * windows * WINDOW_S)


def search(count_at):
    """Run the search; count_at(code, windows) counts over that many windows. Returns (code, trials).

    Two range steps come first, with the fine code held at 16, then six fine steps; each keeps its
    trial bit while one window's count is at most 512. The last compare counts the code and the
    next fine code over two windows each, 1024 target periods against 1024, and keeps the nearer by
    signed distance, the lower code on a tie. A fine code of 63 is kept without it. Where every fine
    bit was dropped, fine code 0 was never measured, and the last compare gives it its windows.
    trials lists (code, windows, count) in order.
    """
    trials = []

    def measure(code, windows):
        count = count_at(code, windows)
        if isinstance(count, bool) or not isinstance(count, int) or count < 0:
            raise ValueError(f"count at code {code} is {count!r}")
        trials.append((code, windows, count))
        return count

    range_code = 0
    for bit in (1, 0):
        trial = range_code | 1 << bit
        if measure(code_of(trial, RANGE_FINE), 1) <= WINDOW_PERIODS:
            range_code = trial

    fine = 0
    for bit in reversed(range(6)):
        trial = fine | 1 << bit
        if measure(code_of(range_code, trial), 1) <= WINDOW_PERIODS:
            fine = trial

    code = code_of(range_code, fine)
    if fine == TOP_FINE:
        return code, trials

    target = FINAL_WINDOWS * WINDOW_PERIODS
    distance = measure(code, FINAL_WINDOWS) - target
    following_distance = measure(code + 1, FINAL_WINDOWS) - target
    if abs(following_distance) < abs(distance):
        code += 1
    return code, trials
