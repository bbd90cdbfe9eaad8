#!/usr/bin/env python3
"""Logic bench: the trim logic around the real-number model at each corner's law, and its reset, in Icarus."""

import json
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import icarus  # noqa: E402
import model_fit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LAWS = ROOT / "model" / "corner_laws.json"
CORNERS = ("typ", "slow", "fast")
LAW_KEYS = model_fit.LAW_KEYS
POINT_KEYS = {"vdd": "VDD", "temperature": "TEMPERATURE"}

LIBRARY = icarus.CELL_LIBRARY
RTL = [ROOT / "rtl" / name for name in ("trim_logic.sv", "trim_sar.sv", "ssc_mod.sv")]
MODEL = ROOT / "model" / "ishi_tick_model.sv"
BENCH = ROOT / "benches" / "trim_sar_tb.sv"
RESET_BENCH = ROOT / "benches" / "trim_sar_reset_tb.sv"

CHECK = re.compile(r"^(PASS|FAIL) (\S.*)$")
BENCH_SUMMARY = re.compile(r"^summary: (\d+) checks, (\d+) failed$")
RESET_SUMMARY = re.compile(r"^summary: (\d+) checks, (\d+) unknown bits$")
UNKNOWN_BITS = re.compile(r", (\d+) unknown bits$")


class BenchError(Exception):
    pass


def read_laws(path=LAWS):
    """The corner laws as {corner: {parameter: value}}, every key of every corner present and finite."""
    try:
        laws = json.loads(Path(path).read_text())
    except OSError as error:
        raise BenchError(f"no corner laws: {error}") from error
    except json.JSONDecodeError as error:
        raise BenchError(f"{path} is not JSON: {error}") from error
    if not isinstance(laws, dict):
        raise BenchError(f"{path} holds no object of corners")
    result = {}
    for corner in CORNERS:
        law = laws.get(corner)
        if not isinstance(law, dict):
            raise BenchError(f"{path} has no object for corner {corner}")
        values = {}
        for key in LAW_KEYS + tuple(POINT_KEYS):
            value = law.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise BenchError(f"{path}: {corner}.{key} is {value!r}, not a finite number")
            values[key] = float(value)
        result[corner] = values
    return result


def parameters(law):
    """iverilog -P options for the bench at one law."""
    names = {key: key for key in LAW_KEYS} | POINT_KEYS
    return icarus.parameters("trim_sar_tb", {names[key]: value for key, value in law.items()})


def checks_in(text, summary):
    """Check lines and the summary's two figures of a finished log; anything else in it fails."""
    lines = text.splitlines()
    if not lines:
        raise BenchError("empty log")
    found = summary.match(lines[-1])
    if not found:
        raise BenchError(f"no summary line at the end of the log (last line {lines[-1]!r})")
    checks = []
    for line in lines[:-1]:
        matched = CHECK.match(line)
        if not matched:
            raise BenchError(f"unparsed line {line!r}")
        checks.append((matched.group(1), matched.group(2)))
    total, figure = int(found.group(1)), int(found.group(2))
    if total != len(checks) or total == 0:
        raise BenchError(f"summary gives {total} checks, the log holds {len(checks)}")
    return checks, figure


def parse_bench(text):
    """(checks, failures) of the self-checking bench's log."""
    checks, failures = checks_in(text, BENCH_SUMMARY)
    failed = sum(verdict == "FAIL" for verdict, _ in checks)
    if failed != failures:
        raise BenchError(f"summary gives {failures} failures, the log holds {failed} FAIL lines")
    return checks, failures


def parse_reset(text):
    """(checks, unknown output bits) of the reset test's log."""
    checks, unknowns = checks_in(text, RESET_SUMMARY)
    counted = 0
    for verdict, words in checks:
        found = UNKNOWN_BITS.search(words)
        if (verdict == "FAIL") != bool(found):
            raise BenchError(f"check line without its unknown bits: {verdict} {words}")
        counted += int(found.group(1)) if found else 0
    if counted != unknowns:
        raise BenchError(f"summary gives {unknowns} unknown bits, the check lines {counted}")
    return checks, unknowns


def simulate(folder, name, top, sources, options=()):
    """Compile and run one bench in Icarus; returns its log."""
    try:
        return icarus.simulate(folder, name, top, sources, options, LIBRARY)
    except icarus.IcarusError as error:
        raise BenchError(str(error)) from error


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        raise BenchError("SIGNOFF_DIR is not a folder; run under signoff")
    folder = Path(folder)
    laws = read_laws()

    failures = 0
    for corner in CORNERS:
        log = simulate(folder, f"trim_sar_tb_{corner}", "trim_sar_tb", [BENCH, MODEL] + RTL, parameters(laws[corner]))
        checks, failed = parse_bench(log)
        for verdict, words in checks:
            print(f"{corner} {verdict} {words}")
        failures += failed

    checks, unknowns = parse_reset(simulate(folder, "trim_sar_reset_tb", "trim_sar_reset_tb", [RESET_BENCH] + RTL))
    for verdict, words in checks:
        print(f"reset {verdict} {words}")

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
