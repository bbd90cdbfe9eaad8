#!/usr/bin/env python3
"""Spread steps bench: the whole macro with the spread code stepping every few cycles through a turnaround."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import clock  # noqa: E402
from measure import MeasureError, crossings, overlap_time  # noqa: E402
from ngspice_session import Session, SimulationError  # noqa: E402
import logic  # noqa: E402
import spread_reduction  # noqa: E402

# from 27, set before en, up to the top of the full-depth sweep and back, as ssc_mod turns
START_LEVEL = 27
LEVELS = (28, 29, 30, 31, 30, 29, 28)
STEP_CYCLES = 16
SETTLE_US = 0.35
PERIOD_BAND = 5e-4


def edge_gaps(time, phase1, phase2, level):
    """Every non-overlap gap, from one phase's fall to the other's next rise."""
    gaps = []
    for falling, rising in ((phase1, phase2), (phase2, phase1)):
        falls, rises = crossings(time, falling, level, -1), crossings(time, rising, level, 1)
        gaps += [rises[rises > edge][0] - edge for edge in falls if np.any(rises > edge)]
    if not gaps:
        raise MeasureError("no gap in the stepped window")
    return gaps


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    # the code that trim_sar's search picks on the corner's law, so that the ring runs near 50 MHz
    code = spread_reduction.trimmed_code(logic.read_laws()[os.environ["SIGNOFF_CORNER"]])

    session = Session(folder / "ngspice.log")
    solver = clock.load(session, folder, "steps", "macro_dut.inc", supply, code)
    session.command("save v(clk_trim) v(ph1) v(ph2)")
    session.command(f"option temp = {temperature}")
    session.command(f"option reltol = {solver['final_reltol']:g}")
    period_guess = 1 / 45e6
    end = (clock.ENABLE_US + SETTLE_US) * 1e-6 + (len(LEVELS) + 1) * STEP_CYCLES * period_guess
    clock.set_spread(session, START_LEVEL, vddd)
    session.new_transient()
    session.run_to(clock.ENABLE_US * 1e-6, clock.STEP, end, solver["final_bound"])
    clock.check_start(session, clock.ENABLE_US * 1e-6)
    now = (clock.ENABLE_US + SETTLE_US) * 1e-6
    session.run_to(now, clock.STEP, end, solver["final_bound"])

    # each level for STEP_CYCLES cycles of clk_trim, stepped just after a rising edge
    steps = []
    for level in LEVELS:
        edges = crossings(session.vector("time"), session.vector("v(clk_trim)"), clock.CORE_LEVEL, 1)
        edges = edges[edges <= now]
        period = edges[-1] - edges[-2]
        clock.set_spread(session, level, vddd)
        steps.append(now)
        now += STEP_CYCLES * period
        session.run_to(now, clock.STEP, end, solver["final_bound"])
    session.run_to(end, clock.STEP, end, solver["final_bound"])

    time = session.vector("time")
    phase1, phase2 = session.vector("v(ph1)"), session.vector("v(ph2)")
    keep = time >= steps[0]
    gaps = edge_gaps(time[keep], phase1[keep], phase2[keep], supply / 2)
    overlap = overlap_time(time[keep], phase1[keep], phase2[keep], 0.1 * supply)

    # periods of ph1 level by level; a cycle belongs to the level in force when it starts
    rises = crossings(time, phase1, supply / 2, 1)
    starts, periods = rises[:-1], np.diff(rises)
    bounds = steps + [now]
    cycles, settled = [], [None]
    for index, level in enumerate(LEVELS):
        inside = periods[(starts >= bounds[index]) & (starts + periods <= bounds[index + 1])]
        if inside.size < 4:
            raise MeasureError(f"{inside.size} whole ph1 cycles at spread level {level}")
        cycles.append(inside)
        settled.append(inside[-3:].mean())
    before = periods[(starts + periods <= steps[0]) & (starts >= steps[0] - 4 * period)]
    settled[0] = before.mean()

    # every cycle within its two levels' settled periods, and PERIOD_BAND beyond them
    worst = 0.0
    for index, level in enumerate(LEVELS):
        low, high = sorted((settled[index], settled[index + 1]))
        outside = np.maximum(low - cycles[index], cycles[index] - high).max() / high
        worst = max(worst, float(outside))
        print(f"level {level}: {cycles[index].size} cycles, settled {1e9 * settled[index + 1]:.4f} ns, "
              f"step {100 * (settled[index] / settled[index + 1] - 1):+.4f}%, farthest beyond the two levels "
              f"{100 * max(outside, 0.0):.4f}%")
    level_steps = [100 * (first / second - 1) for first, second in zip(settled, settled[1:])]

    print(f"gap_ns = {1e9 * min(gaps):.4f}")
    print(f"gap_ns = {1e9 * max(gaps):.4f}")
    print(f"gaps_counted = {len(gaps)}")
    print(f"overlap_ns = {1e9 * overlap:.4f}")
    print(f"code = {code}")
    print(f"level_step_pct = {min(level_steps, key=abs):.4f}")
    print(f"level_step_pct = {max(level_steps, key=abs):.4f}")
    print(f"beyond_levels_pct = {100 * max(worst, 0.0):.4f}")
    print(f"within_band = {int(worst <= PERIOD_BAND)}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, KeyError, ValueError, OSError) as error:
        print(f"spread steps bench failed: {error}", file=sys.stderr)
        sys.exit(1)
