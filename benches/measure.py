"""Waveform measurements shared by the benches."""

import math

import numpy as np


class MeasureError(ValueError):
    """A waveform that can't give the figure asked for."""


def read_wrdata(path, columns):
    """Read an ngspice wrdata file of `columns` vectors as (time, [values...])."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * columns:
        raise MeasureError(f"{path}: expected {2 * columns} columns and two rows or more, found {data.shape}")
    time = data[:, 0]
    if not np.all(np.isfinite(data)) or np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards or a value is not finite")
    return time, [data[:, 2 * index + 1] for index in range(columns)]


def _checked(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise MeasureError("time and values must be equal one-dimensional arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("a sample is not finite")
    return time, values


def crossings(time, values, level, direction):
    """Interpolated times at which values cross level, rising (+1) or falling (-1)."""
    time, values = _checked(time, values)
    if direction not in (1, -1):
        raise MeasureError("direction must be +1 or -1")
    above = values > level
    if direction == 1:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, values, level, start=None, stop=None):
    """Mean frequency over the whole cycles between the first and last rising edge in [start, stop]."""
    edges = crossings(time, values, level, 1)
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if edges.size < 3:
        raise MeasureError(f"{edges.size} rising edges through {level} in the window, need 3 or more")
    return (edges.size - 1) / (edges[-1] - edges[0])


def cycle_periods(time, values, level):
    """(end time, period) of every whole cycle, rising edge to rising edge."""
    edges = crossings(time, values, level, 1)
    if edges.size < 2:
        raise MeasureError("fewer than two rising edges")
    return edges[1:], np.diff(edges)


def phase_figures(time, phase1, phase2, supply, start=None):
    """Duty of each phase, high-time difference and both non-overlap gaps, all at half the supply.

    Gaps are taken from one phase's falling edge to the other phase's next rising edge.
    Returns a dict of mean values: duty1_pct, duty2_pct, high_diff_ns, gap12_ns (ph1 falls to ph2 rises),
    gap21_ns (ph2 falls to ph1 rises), period_ns.
    """
    level = supply / 2
    edges = {}
    for name, wave in (("1", phase1), ("2", phase2)):
        rise = crossings(time, wave, level, 1)
        fall = crossings(time, wave, level, -1)
        if start is not None:
            rise, fall = rise[rise >= start], fall[fall >= start]
        if rise.size < 3 or fall.size < 3:
            raise MeasureError(f"phase {name} has too few edges in the window")
        edges[name] = (rise, fall)

    figures = {}
    highs = {}
    for name, (rise, fall) in edges.items():
        period = np.mean(np.diff(rise))
        high = [fall[fall > edge][0] - edge for edge in rise[:-1] if np.any(fall > edge)]
        highs[name] = float(np.mean(high))
        figures[f"duty{name}_pct"] = 100 * highs[name] / period
        figures.setdefault("period_ns", period * 1e9)
    figures["high_diff_ns"] = (highs["1"] - highs["2"]) * 1e9

    for falling, rising in (("1", "2"), ("2", "1")):
        fall, rise = edges[falling][1], edges[rising][0]
        gaps = [rise[rise > edge][0] - edge for edge in fall if np.any(rise > edge)]
        if not gaps:
            raise MeasureError(f"no phase {rising} rising edge follows a phase {falling} falling edge")
        figures[f"gap{falling}{rising}_ns"] = float(np.min(gaps)) * 1e9
    return figures


def high_intervals(time, values, level):
    """(start, end) of every stretch above level, edges interpolated, open ends at the record's ends."""
    time, values = _checked(time, values)
    rises = list(crossings(time, values, level, 1))
    falls = list(crossings(time, values, level, -1))
    if values[0] > level:
        rises.insert(0, time[0])
    if values[-1] > level:
        falls.append(time[-1])
    if len(rises) != len(falls):
        raise MeasureError("rising and falling edges don't pair up")
    return list(zip(rises, falls))


def overlap_time(time, phase1, phase2, level):
    """Total time during which both phases are above level."""
    total = 0.0
    for start1, end1 in high_intervals(time, phase1, level):
        for start2, end2 in high_intervals(time, phase2, level):
            total += max(0.0, min(end1, end2) - max(start1, start2))
    return float(total)


def peak_within(time, values, windows):
    """Highest sample inside any of the (start, end) windows; raises if no sample falls in one."""
    time, values = _checked(time, values)
    peaks = []
    for start, end in windows:
        inside = (time >= start) & (time <= end)
        if not np.any(inside):
            raise MeasureError(f"no sample between {start:.4g} and {end:.4g} s")
        peaks.append(float(np.max(values[inside])))
    if not peaks:
        raise MeasureError("no window given")
    return max(peaks)


def last_exit(time, values, target, band):
    """Time after which values stay within target*(1 +- band); raises if they end outside it."""
    time, values = _checked(time, values)
    if not target or not math.isfinite(target) or band <= 0:
        raise MeasureError("target must be finite and non-zero, band positive")
    outside = np.abs(values / target - 1) > band
    if outside[-1]:
        raise MeasureError("the waveform ends outside the band: it never settled")
    if not np.any(outside):
        return float(time[0])
    index = np.nonzero(outside)[0][-1]
    v0, v1 = values[index], values[index + 1]
    edge = target * (1 + band) if v0 > target else target * (1 - band)
    return float(time[index] + (edge - v0) * (time[index + 1] - time[index]) / (v1 - v0))


def settle_after(time, values, target, band, reference):
    """Settling time past reference: max(0, last exit from the band - reference)."""
    return max(0.0, last_exit(time, values, target, band) - reference)


def frequency_settle(time, clock, level, enable_time, band=0.02, final_cycles=20):
    """Time from enable until every cycle's frequency stays within band of the final frequency.

    The final frequency is the mean over the last final_cycles cycles, which must come after the
    settle point for the figure to mean anything.
    """
    ends, periods = cycle_periods(time, clock, level)
    keep = ends > enable_time
    ends, periods = ends[keep], periods[keep]
    if periods.size < 2 * final_cycles:
        raise MeasureError(f"{periods.size} cycles after enable, need {2 * final_cycles}")
    final = 1 / np.mean(periods[-final_cycles:])
    outside = np.abs(1 / periods / final - 1) > band
    if np.any(outside[-final_cycles:]):
        raise MeasureError("the frequency is still moving in the cycles taken as final")
    if not np.any(outside):
        return float(ends[0] - periods[0] - enable_time), float(final)
    return float(ends[np.nonzero(outside)[0][-1]] - enable_time), float(final)


def path_skew(time, core, phase, core_level, phase_level):
    """Rise delay less fall delay from a core phase to its output phase, each edge to the next one after it."""
    delays = {}
    for direction in (1, -1):
        inputs = crossings(time, core, core_level, direction)
        outputs = crossings(time, phase, phase_level, direction)
        pairs = [outputs[outputs > edge][0] - edge for edge in inputs if np.any(outputs > edge)]
        if not pairs:
            raise MeasureError("no output edge follows an input edge")
        delays[direction] = float(np.mean(pairs))
    return delays[1] - delays[-1]


def cycle_means(time, values, clock, level, start=None, stop=None):
    """Time average of values over each whole clock cycle (rising edge to rising edge) in [start, stop]."""
    time, values = _checked(time, values)
    edges = crossings(time, clock, level, 1)
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if edges.size < 2:
        raise MeasureError(f"{edges.size} rising clock edges in the window, need 2 or more")
    means = []
    for begin, end in zip(edges[:-1], edges[1:]):
        inside = (time > begin) & (time < end)
        grid = np.concatenate(([begin], time[inside], [end]))
        samples = np.interp(grid, time, values)
        means.append(float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(grid)) / (end - begin)))
    return np.array(means)
