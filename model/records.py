#!/usr/bin/env python3
"""Records too long for CI, run on the real-number model at each corner's law.

usage: records.py codes     frequency at every code, 25 C and 3.3 V, and the ladder's steps
       records.py trims     trim_sar on the model, with 50 MHz placed on every code and between every two
"""

import math
import re
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import icarus  # noqa: E402
import logic  # noqa: E402
from model_fit import LAW_KEYS, model_frequency  # noqa: E402

TARGET_HZ = 50e6
TRIMMED = re.compile(r"^trimmed code (\d+) at ([\d.]+) MHz")


def laws():
    """The committed corner laws, read and checked as the logic bench reads them."""
    try:
        read = logic.read_laws()
    except logic.BenchError as error:
        raise SystemExit(str(error)) from error
    return {corner: {key: law[key] for key in LAW_KEYS} for corner, law in read.items()}


def codes():
    print("corner  f(0) MHz  f(32) MHz  f(63) MHz  span  smallest step  largest step")
    for corner, law in laws().items():
        frequencies = [model_frequency(law, code, 25.0, 3.3) for code in range(64)]
        steps = [100 * (high / low - 1) for low, high in zip(frequencies, frequencies[1:])]
        if min(steps) <= 0:
            print(f"{corner}: not monotonic, smallest step {min(steps):.3f}%")
        print(f"{corner:6s}  {frequencies[0] / 1e6:8.3f}  {frequencies[32] / 1e6:9.3f}  {frequencies[63] / 1e6:9.3f}"
              f"  x{frequencies[63] / frequencies[0]:.3f}  {min(steps):.3f}% (code {steps.index(min(steps))})"
              f"  {max(steps):.3f}% (code {steps.index(max(steps))})")


def trim(folder, law, phase_ns):
    output = icarus.simulate(folder, "sweep", "trim_sweep_tb",
                             [ROOT / "model/trim_sweep_tb.sv", ROOT / "model/ishi_tick_model.sv", ROOT / "rtl/trim_sar.sv"],
                             icarus.parameters("trim_sweep_tb", dict(law, WINDOW_PHASE_NS=phase_ns)),
                             libraries=icarus.CELL_LIBRARY)
    for line in output.splitlines():
        found = TRIMMED.match(line)
        if found:
            return int(found.group(1)), float(found.group(2)) * 1e6
    raise SystemExit(f"no trim in the run: {output[-300:]}")


def trims():
    failures = 0
    with tempfile.TemporaryDirectory() as scratch:
        for corner, law in laws().items():
            worst, misses = 0.0, []
            for code in range(64):
                for between in (False, True):
                    if between and code == 63:
                        continue
                    # F0 placing 50 MHz on this code, or halfway (in ratio) to the next one
                    here = model_frequency(law, code, 25.0, 3.3)
                    there = model_frequency(law, min(code + 1, 63), 25.0, 3.3)
                    centre = math.sqrt(here * there) if between else here
                    scaled = dict(law, F0_MHZ=law["F0_MHZ"] * TARGET_HZ / centre)
                    allowed = {code, code + 1} if between else {code}
                    chosen, frequency = trim(Path(scratch), scaled, phase_ns=37.0 * code % 20.0)
                    error = 100 * (frequency / TARGET_HZ - 1)
                    worst = max(worst, abs(error))
                    if chosen not in allowed:
                        misses.append(f"{'between' if between else 'on'} code {code}: chose {chosen}, {error:+.3f}%")
            failures += len(misses)
            print(f"{corner}: 127 trims, worst error {worst:.3f}%, {len(misses)} off the expected code")
            for miss in misses:
                print(f"  {miss}")
    return failures


if __name__ == "__main__":
    if sys.argv[1:] == ["codes"]:
        codes()
    elif sys.argv[1:] == ["trims"]:
        sys.exit(1 if trims() else 0)
    else:
        raise SystemExit(__doc__)
