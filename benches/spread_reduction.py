#!/usr/bin/env python3
"""Spectrum bench: the spread's reduction of the highest 120 kHz band at 50 MHz, on the model at full depth."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import icarus  # noqa: E402
import logic  # noqa: E402
import model_fit  # noqa: E402
import spectrum  # noqa: E402
import trim_search  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "benches" / "spectrum_tb.sv", ROOT / "model" / "ishi_tick_model.sv", ROOT / "rtl" / "ssc_mod.sv"]
FULL_DEPTH = 3
PERIODS = 8

# the spread's whole sweep, about 4% of the frequency, lies well inside this either side
HALF_SPAN = 0.04
HARMONICS = (1, 3)

EDGE = re.compile(r"^(start|stop|r|f) ([\d.]+)$")


class RecordError(ValueError):
    pass


def read_edges(path):
    """(rises, falls, start, stop) in seconds from the testbench's edge file."""
    rises, falls, marks = [], [], {}
    for line in Path(path).read_text().splitlines():
        match = EDGE.match(line)
        if not match:
            raise RecordError(f"{path}: unreadable line {line!r}")
        kind, value = match.group(1), float(match.group(2)) * 1e-9
        if kind == "r":
            rises.append(value)
        elif kind == "f":
            falls.append(value)
        else:
            marks[kind] = value
    if set(marks) != {"start", "stop"}:
        raise RecordError(f"{path}: no start and stop marks")
    return rises, falls, marks["start"], marks["stop"]


def trimmed_code(law, temperature=25.0, supply=3.3):
    """The code that trim_sar's search picks on the law, where a trim would leave the ring."""
    def count_at(code, windows):
        return trim_search.window_count(model_fit.model_frequency(law, code, temperature, supply), windows)

    return trim_search.search(count_at)[0]


def record(folder, law, code, depth, spread_on, periods=PERIODS, temperature=25.0, supply=3.3):
    """ph1's edges over periods modulation periods at one law, code and depth."""
    name = f"spectrum_d{depth}_{'on' if spread_on else 'off'}"
    edges = folder / f"{name}.edges"
    values = dict(law, CODE=code, DEPTH=depth, SPREAD_ON=int(spread_on), PERIODS=periods,
                  VDD=supply, TEMPERATURE=temperature)
    options = [f"-Pspectrum_tb.{key}={value!r}" if isinstance(value, float) else f"-Pspectrum_tb.{key}={value}"
               for key, value in values.items()]
    output = icarus.simulate(folder, name, "spectrum_tb", SOURCES, options, icarus.CELL_LIBRARY,
                             plusargs=[f"+edges={edges}"])
    if "spectrum record done" not in output:
        raise RecordError(f"{name} did not finish its record")
    return read_edges(edges)


def reductions(folder, law, code, depth, periods=PERIODS, harmonics=HARMONICS, temperature=25.0, supply=3.3):
    """{harmonic: reduction in dB} of the highest band with the spread on against off."""
    steady = record(folder, law, code, depth, False, periods, temperature, supply)
    spread = record(folder, law, code, depth, True, periods, temperature, supply)
    centre = (len(steady[0]) - 1) / (steady[0][-1] - steady[0][0])
    return {harmonic: spectrum.reduction_db(spread, steady, harmonic * centre, harmonic * centre * HALF_SPAN)
            for harmonic in harmonics}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    law = logic.read_laws()[corner]
    law = {key: value for key, value in law.items() if key not in logic.POINT_KEYS}
    temperature, supply = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    code = trimmed_code(law, temperature, supply)
    result = reductions(folder, law, code, FULL_DEPTH, harmonics=(1,), temperature=temperature, supply=supply)
    print(f"code = {code}")
    print(f"freq_mhz = {model_fit.model_frequency(law, code, temperature, supply) / 1e6:.4f}")
    print(f"spread_step_pct = {100 * law['SPREAD_STEP']:.4f}")
    print(f"reduction_db = {result[1]:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (RecordError, spectrum.SpectrumError, icarus.IcarusError, logic.BenchError, KeyError, ValueError,
            OSError) as error:
        print(f"spectrum bench failed: {error}", file=sys.stderr)
        sys.exit(1)
