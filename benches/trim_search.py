"""The trim search of trim_sar, driven by any count source."""

import math

TARGET_HZ = 50e6
WINDOW_PERIODS = 512
WINDOW_S = WINDOW_PERIODS / TARGET_HZ
TOP_CODE = 63
FINAL_WINDOWS = 2


def window_count(frequency_hz, windows=1):
    """Rising clk_trim edges that `windows` back-to-back windows of 512 target periods see at this frequency."""
    if not (math.isfinite(frequency_hz) and frequency_hz > 0):
        raise ValueError(f"no count from frequency {frequency_hz}")
    return math.floor(frequency_hz * windows * WINDOW_S)


def search(count_at):
    """Run the search; count_at(code, windows) counts over that many windows. Returns (code, trials).

    Six steps keep a trial bit while one window's count is at most 512. The last compare counts
    the code and code+1 (saturating at 63) over two windows each, 1024 target periods against 1024,
    and keeps the nearer by signed distance, the lower code on a tie. Where every bit was dropped
    code 0 was never measured, and the last compare gives it its windows. trials lists
    (code, windows, count) in order.
    """
    trials = []

    def measure(code, windows):
        count = count_at(code, windows)
        if not isinstance(count, int) or count < 0:
            raise ValueError(f"count at code {code} is {count!r}")
        trials.append((code, windows, count))
        return count

    code = 0
    for bit in reversed(range(6)):
        trial = code | 1 << bit
        if measure(trial, 1) <= WINDOW_PERIODS:
            code = trial

    if code == TOP_CODE:
        return code, trials

    target = FINAL_WINDOWS * WINDOW_PERIODS
    distance = measure(code, FINAL_WINDOWS) - target
    following_distance = measure(code + 1, FINAL_WINDOWS) - target
    if abs(following_distance) < abs(distance):
        code += 1
    return code, trials
