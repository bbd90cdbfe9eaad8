"""The trim search of trim_sar, driven by any count source."""

import math

TARGET_HZ = 50e6
WINDOW_PERIODS = 512
WINDOW_S = WINDOW_PERIODS / TARGET_HZ
TOP_CODE = 63


def window_count(frequency_hz):
    """Rising clk_trim edges that a window of 512 target periods sees at this frequency."""
    if not (math.isfinite(frequency_hz) and frequency_hz > 0):
        raise ValueError(f"no count from frequency {frequency_hz}")
    return math.floor(frequency_hz * WINDOW_S)


def search(count_at):
    """Run the search; count_at(code) gives one window's count. Returns (code, [(code, count), ...]).

    Six steps keep a trial bit while the count is at most 512. A seventh window measures code+1
    (saturating at 63) and the nearer of the two by signed distance to 512 is kept, the lower code
    on a tie. Where every bit was dropped, code 0 was never measured, so it gets its own window.
    """
    trials = []

    def measure(code):
        count = count_at(code)
        if not isinstance(count, int) or count < 0:
            raise ValueError(f"count at code {code} is {count!r}")
        trials.append((code, count))
        return count

    code = 0
    distance = None
    for bit in reversed(range(6)):
        trial = code | 1 << bit
        count = measure(trial)
        if count <= WINDOW_PERIODS:
            code, distance = trial, count - WINDOW_PERIODS

    if distance is None:
        distance = measure(0) - WINDOW_PERIODS

    following = min(code + 1, TOP_CODE)
    following_distance = measure(following) - WINDOW_PERIODS
    if abs(following_distance) < abs(distance):
        code = following
    return code, trials
