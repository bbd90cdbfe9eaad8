#!/usr/bin/env python3
"""Records too long for CI, run on the real-number model at each corner's law.

usage: records.py codes     frequency over each range's positions at 25 C and 3.3 V, its fine steps, and
                            the SystemVerilog model against model_fit's equation
       records.py trims     trim_sar on the model, with 50 MHz placed on every ladder position and between every two
       records.py spectrum  the spread's reduction of the highest 120 kHz band at the fundamental and the third
                            harmonic, every depth and corner, and the plot of the lines at full depth
"""

import math
import multiprocessing
import os
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import icarus  # noqa: E402
import logic  # noqa: E402
import spectrum  # noqa: E402
import spread_reduction  # noqa: E402
import model as model_bench  # noqa: E402
from model_fit import LAW_KEYS, TOP_POSITION, model_frequency  # noqa: E402
from trim_search import FINE_CODES, RANGE_STEP, RESET_CODE, TOP_RANGE, code_at, code_of, position  # noqa: E402

TARGET_HZ = 50e6
TRIMMED = re.compile(r"^trimmed code (\d+) \(position (\d+)\) at ([\d.]+) MHz$")

# A trim placed on a position must land within this of 50 MHz, and one placed between two positions
# within half their step and this.
ERROR_SLACK_PCT = 0.01
MODEL_AGREEMENT = 1e-6


def laws():
    """The committed corner laws, read and checked as the logic bench reads them."""
    try:
        read = logic.read_laws()
    except logic.BenchError as error:
        raise SystemExit(str(error)) from error
    return {corner: {key: law[key] for key in LAW_KEYS} for corner, law in read.items()}


def at_position(law, place):
    """Model frequency at a ladder position, 25 C and 3.3 V."""
    return model_frequency(law, code_at(place), 25.0, 3.3)


def model_points(folder, law, points):
    """ph1 frequency of the SystemVerilog model in Icarus at each (code, temperature, supply), in Hz, as the
    model bench runs it."""
    try:
        results = model_bench.run_model(folder, law, points)
    except (model_bench.SimulationError, model_bench.MeasureError, icarus.IcarusError, KeyError) as error:
        raise SystemExit(f"the model run failed: {error}") from error
    if set(results) != set(points):
        raise SystemExit(f"{len(results)} model results for {len(points)} points")
    return results


def codes():
    failures = 0
    print("corner  range  positions  f(fine 0) MHz  f(fine 63) MHz  span    smallest step       largest step")
    for corner, law in laws().items():
        for range_code in range(TOP_RANGE + 1):
            frequencies = [model_frequency(law, code_of(range_code, fine), 25.0, 3.3) for fine in range(FINE_CODES)]
            steps = [100 * (high / low - 1) for low, high in zip(frequencies, frequencies[1:])]
            smallest, largest = min(steps), max(steps)
            first = RANGE_STEP * range_code
            print(f"{corner:6s}  {range_code:5d}  {first:3d} to {first + FINE_CODES - 1:3d}"
                  f"  {frequencies[0] / 1e6:13.3f}  {frequencies[-1] / 1e6:14.3f}  x{frequencies[-1] / frequencies[0]:.3f}"
                  f"  {smallest:.3f}% (fine {steps.index(smallest)})  {largest:.3f}% (fine {steps.index(largest)})")
            if smallest <= 0:
                print(f"{corner} range {range_code}: not monotonic, smallest step {smallest:.3f}%")
                failures += 1

    # The SystemVerilog model against model_fit's equation, every code at the trim point and the
    # ends and middle of each range at the corners of temperature and supply. Each of the four
    # delays of a cycle is rounded to the femtosecond, so the two may differ by a few parts in 10^7.
    points = [(code, 25.0, 3.3, 16) for code in range(4 * FINE_CODES)]
    points += [(code_of(range_code, fine), temperature, supply, 16)
               for range_code in range(TOP_RANGE + 1) for fine in (0, 32, 63)
               for temperature in (-40.0, 125.0) for supply in (2.7, 3.6)]
    points += [(RESET_CODE, 25.0, 3.3, spread) for spread in (0, 8, 24, 31)]
    with tempfile.TemporaryDirectory() as scratch:
        for corner, law in laws().items():
            measured = model_points(Path(scratch), law, points)
            worst, worst_at = 0.0, None
            for point, value in measured.items():
                error = value / model_frequency(law, *point) - 1
                if abs(error) >= abs(worst):
                    worst, worst_at = error, point
            print(f"{corner}: the SystemVerilog model at {len(points)} points, worst {worst:+.2e} against model_fit "
                  f"(code {worst_at[0]}, {worst_at[1]:.0f} C, {worst_at[2]:.1f} V, spread {worst_at[3]})")
            if abs(worst) > MODEL_AGREEMENT:
                failures += 1
    return failures


def trim(folder, law, phase_ns):
    output = icarus.simulate(folder, "sweep", "trim_sweep_tb",
                             [ROOT / "model/trim_sweep_tb.sv", ROOT / "model/ishi_tick_model.sv", ROOT / "rtl/trim_sar.sv"],
                             icarus.parameters("trim_sweep_tb", dict(law, WINDOW_PHASE_NS=phase_ns)),
                             libraries=icarus.CELL_LIBRARY)
    for line in output.splitlines():
        found = TRIMMED.match(line)
        if found:
            code, place = int(found.group(1)), int(found.group(2))
            if place != position(code):
                raise SystemExit(f"the sweep gives code {code} position {place}, not {position(code)}")
            return code, float(found.group(3)) * 1e6
    raise SystemExit(f"no trim in the run: {output[-300:]}")


def trims():
    failures = 0
    with tempfile.TemporaryDirectory() as scratch:
        for corner, law in laws().items():
            worst, worst_at, misses, count = 0.0, "", [], 0
            for place in range(TOP_POSITION + 1):
                for between in (False, True):
                    if between and place == TOP_POSITION:
                        continue
                    # F0 placing 50 MHz on this position, or halfway (in ratio) to the next one
                    here = at_position(law, place)
                    there = at_position(law, place + 1) if between else here
                    centre = math.sqrt(here * there)
                    scaled = dict(law, F0_MHZ=law["F0_MHZ"] * TARGET_HZ / centre)
                    allowed = {place, place + 1} if between else {place}
                    limit = 100 * (math.sqrt(there / here) - 1) + ERROR_SLACK_PCT

                    chosen, frequency = trim(Path(scratch), scaled, phase_ns=37.0 * place % 20.0)
                    count += 1
                    error = 100 * (frequency / TARGET_HZ - 1)
                    where = f"{'between' if between else 'on'} position {place}"
                    if abs(error) > abs(worst):
                        worst, worst_at = error, f"{where}, code {chosen}"
                    if position(chosen) not in allowed or abs(error) > limit:
                        misses.append(f"{where}: chose code {chosen} (position {position(chosen)}), "
                                      f"{error:+.3f}% against {limit:.3f}%")
            failures += len(misses)
            print(f"{corner}: {count} trims, worst error {worst:+.3f}% ({worst_at}), {len(misses)} off the expected position")
            for miss in misses:
                print(f"  {miss}")
    return failures


def spectrum_case(folder, law, depth):
    folder.mkdir()
    return spread_reduction.reductions(folder, law, spread_reduction.trimmed_code(law), depth)


def spectrum_record(plot=ROOT / "doc" / "plots" / "spread_spectrum.png"):
    """Reductions at every depth and corner at the trimmed code; the lines at full depth and typ, spread off and on."""
    print("corner  depth  spread step  peak to peak  fundamental  third harmonic")
    with tempfile.TemporaryDirectory() as scratch:
        cases = [(Path(scratch) / f"{corner}_{depth}", law, depth) for corner, law in laws().items() for depth in range(4)]
        with multiprocessing.get_context("fork").Pool(min(len(cases), os.cpu_count() or 1)) as pool:
            results = pool.starmap(spectrum_case, cases)
        for (folder, law, depth), found in zip(cases, results):
            levels = 8 * (depth + 1) - (1 if depth == 3 else 0)
            print(f"{folder.name.split('_')[0]:6s}  {depth + 1:4d}%  {100 * law['SPREAD_STEP']:10.4f}%"
                  f"  {100 * levels * law['SPREAD_STEP']:11.2f}%  {found[1]:9.2f} dB  {found[3]:12.2f} dB")
        typ = laws()["typ"]
        code = spread_reduction.trimmed_code(typ)
        records = [spread_reduction.record(Path(scratch), typ, code, 3, spread_on) for spread_on in (False, True)]
    centre = (len(records[0][0]) - 1) / (records[0][0][-1] - records[0][0][0])
    half = centre * spread_reduction.HALF_SPAN

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    steady_lines = spectrum.lines(*records[0], centre - half, centre + half)
    reference = steady_lines[1].max()
    for (frequencies, powers), label in ((steady_lines, "spread off"),
                                         (spectrum.lines(*records[1], centre - half, centre + half), "spread on, 4%")):
        shown = powers > reference * 1e-6
        axes.plot((frequencies[shown] - centre) / 1e6, 10 * np.log10(powers[shown] / reference), ".", markersize=2,
                  label=label)
    axes.set_xlabel("offset from the centre frequency (MHz)")
    axes.set_ylabel("line power (dB, spread off = 0)")
    axes.set_title(f"ph1 near {centre / 1e6:.2f} MHz, typ law, trimmed code, 8 sweep periods", fontsize=10)
    axes.legend()
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(plot)
    print(f"plot: {plot}")
    return 0


if __name__ == "__main__":
    if sys.argv[1:] == ["codes"]:
        sys.exit(1 if codes() else 0)
    elif sys.argv[1:] == ["trims"]:
        sys.exit(1 if trims() else 0)
    elif sys.argv[1:] == ["spectrum"]:
        sys.exit(spectrum_record())
    else:
        raise SystemExit(__doc__)
