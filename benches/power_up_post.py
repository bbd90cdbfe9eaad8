#!/usr/bin/env python3
"""Overlap, idle level and run cycles of the power_up bench."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError, crossings, high_intervals, overlap_time, peak_within, read_wrdata  # noqa: E402
from run_log import printed, run_folder  # noqa: E402

# The phases may finish the cycle in progress and one whole ph2 after en falls.
STOP_ALLOWANCE = 100e-9


def figures(time, phase1, phase2, enable, supply, enable_level, vref_case, vref_start, pulses):
    """overlap_ns, idle_pct and run_cycles (None where the phases must not run) of one power_up run.

    pulses is the number of times the deck drives en high; with none, the whole run is idle.
    """
    overlap = overlap_time(time, phase1, phase2, 0.1 * supply)
    windows = high_intervals(time, enable, enable_level / 2)
    if len(windows) != pulses:
        raise MeasureError(f"en was high {len(windows)} times, the deck drives it {pulses} times")

    # both phases must be low before en, between en windows, and throughout without vref or en
    if vref_case == 2 or pulses == 0:
        idle = [(time[0], time[-1])]
    else:
        idle = [(time[0], windows[0][0])]
        if vref_case == 1:
            idle.append((windows[0][0], vref_start))
        for (_, fall), (rise, _) in zip(windows, windows[1:] + [(time[-1], None)]):
            idle.append((fall + STOP_ALLOWANCE, rise))
    idle = [(start, end) for start, end in idle if end > start]
    idle_pct = 100 * max(peak_within(time, phase1, idle), peak_within(time, phase2, idle)) / supply

    run_cycles = None
    if vref_case != 2 and pulses > 0:
        start, end = windows[0]
        edges = crossings(time, phase1, supply / 2, 1)
        run_cycles = int(((edges > start) & (edges < end)).sum())
    return overlap * 1e9, idle_pct, run_cycles


def main():
    folder = run_folder()
    supply = printed(folder, "supply_v")
    vref_case = int(printed(folder, "vref_case"))
    vref_start = printed(folder, "vref_start_us") * 1e-6
    pulses = int(printed(folder, "en_pulses"))
    enable_level = printed(folder, "enable_v")
    time, (phase1, phase2, enable) = read_wrdata(folder / "power_up.dat", 3)
    overlap_ns, idle_pct, run_cycles = figures(time, phase1, phase2, enable, supply, enable_level,
                                               vref_case, vref_start, pulses)
    print(f"overlap_ns = {overlap_ns:.4f}")
    print(f"idle_pct = {idle_pct:.3f}")
    if run_cycles is not None:
        print(f"run_cycles = {run_cycles}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, ValueError) as error:
        print(f"power_up: {error}", file=sys.stderr)
        sys.exit(1)
