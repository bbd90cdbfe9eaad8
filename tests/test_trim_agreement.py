"""trim_sar in Icarus and the clock bench's search must choose the same code from the same counts."""

import os
import random
import subprocess
from pathlib import Path

import pytest

import trim_search

ROOT = Path(__file__).resolve().parent.parent
HARNESS = ROOT / "tests" / "cases" / "trim_sar_counts_harness.sv"
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
CODES = 64


def ladder(frequency_at_32, ladder_a=103.0, ladder_b=166.0):
    """Counts of the model's ladder law with this frequency at code 32."""
    def ratio(code):
        return (ladder_a + code) / (ladder_b - code)
    frequencies = [frequency_at_32 * ratio(code) / ratio(32) for code in range(CODES)]
    return ([trim_search.window_count(f) for f in frequencies],
            [trim_search.window_count(f, 2) for f in frequencies])


def step_at(boundary, low=512, high=513):
    """One window counts `low` up to code `boundary` and `high` above it; two windows double that."""
    one = [low if code <= boundary else high for code in range(CODES)]
    return one, [2 * count for count in one]


def with_pair(one, two, code, lower, upper):
    """The same tables with the last compare's two counts at code and code + 1 set."""
    two = list(two)
    two[code], two[code + 1] = lower, upper
    return list(one), two


def cases():
    named = {}
    for at_32 in (36.5e6, 45e6, 50e6, 50.9e6, 51.3e6, 60e6, 69.5e6):
        named[f"ladder {at_32 / 1e6:g} MHz"] = ladder(at_32)

    # both ends
    named["every code too fast"] = ([600 + code for code in range(CODES)], [1200 + 2 * code for code in range(CODES)])
    named["every code too slow"] = ([300] * CODES, [600] * CODES)
    named["code 63 from the last compare"] = with_pair(*step_at(62), 62, 1020, 1026)
    named["code 62 from the last compare"] = with_pair(*step_at(62), 62, 1023, 1026)
    named["code 0 at 513"] = step_at(-1)
    named["code 1 from the last compare"] = with_pair(*step_at(0), 0, 1018, 1027)

    # 512 is kept and 513 dropped, at every place in the search
    for boundary in (0, 1, 15, 16, 31, 32, 33, 47, 48, 61, 62, 63):
        named[f"512 up to code {boundary}"] = step_at(boundary)

    # ties keep the lower code
    for code in (0, 20, 31, 62):
        named[f"tie at {code} below"] = with_pair(*step_at(code), code, 1022, 1026)
        named[f"tie at {code} above"] = with_pair(*step_at(code), code, 1026, 1022)
        named[f"equal at {code}"] = with_pair(*step_at(code), code, 1030, 1030)
    named["nearer above by one"] = with_pair(*step_at(20), 20, 1021, 1026)
    named["nearer below by one"] = with_pair(*step_at(20), 20, 1022, 1027)

    generator = random.Random(20261225)
    for index in range(40):
        one, two = ladder(generator.uniform(30e6, 80e6), generator.uniform(80, 130), generator.uniform(150, 200))
        one = [max(1, count + generator.randint(-1, 1)) for count in one]
        two = [max(2, count + generator.randint(-2, 2)) for count in two]
        named[f"noisy ladder {index}"] = (one, two)
    for index in range(30):
        one = [generator.randint(480, 545) for _ in range(CODES)]
        two = [generator.randint(990, 1060) for _ in range(CODES)]
        named[f"random table {index}"] = (one, two)
    return named


def search_of(one, two):
    return trim_search.search(lambda code, windows: one[code] if windows == 1 else two[code])


@pytest.fixture(scope="module")
def harness(tmp_path_factory):
    folder = tmp_path_factory.mktemp("trim_agreement")
    binary = folder / "harness.vvp"
    command = ["iverilog", "-g2012", "-s", "trim_sar_counts_harness", "-o", str(binary),
               str(HARNESS), str(ROOT / "rtl" / "trim_sar.sv"),
               "-l", str(CELLS / "sg13g2_stdcell.v"), "-l", str(CELLS / "sg13g2_udp.v")]
    compiled = subprocess.run(command, capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr[-2000:]
    return folder, binary


def run_harness(harness, tables):
    folder, binary = harness
    table = folder / "counts.mem"
    with table.open("w") as out:
        for one, two in tables:
            assert all(1 <= count <= 4095 for count in one) and all(2 <= count <= 4095 for count in two)
            out.write("\n".join(f"{count:x}" for count in one + two) + "\n")
    ran = subprocess.run(["vvp", "-n", str(binary), f"+table={table}", f"+cases={len(tables)}"],
                         capture_output=True, text=True)
    assert ran.returncode == 0 and not ran.stderr.strip(), ran.stderr

    trials = [[] for _ in tables]
    results = {}
    lines = ran.stdout.splitlines()
    assert lines[-1] == f"end {len(tables)}"
    for line in lines[:-1]:
        words = line.split()
        if words[0] == "trial" and len(words) == 5:
            index, code, windows, count = map(int, words[1:])
            trials[index].append((code, windows, count))
        elif words[0] == "result" and len(words) == 5:
            results[int(words[1])] = (int(words[2]), words[3], words[4])
        else:
            raise AssertionError(f"harness line {line!r}")
    assert sorted(results) == list(range(len(tables)))
    return trials, results


def test_trim_sar_agrees_with_search(harness):
    named = cases()
    names = list(named)
    tables = [named[name] for name in names]
    trials, results = run_harness(harness, tables)

    misses = []
    for index, name in enumerate(names):
        code, expected_trials = search_of(*tables[index])
        chosen, done, busy = results[index]
        if (chosen, done, busy) != (code, "1", "0") or trials[index] != expected_trials:
            misses.append(f"{name}: trim_sar {chosen} (done {done}, busy {busy}) after {trials[index]}, "
                          f"search {code} after {expected_trials}")
    assert not misses, "\n".join(misses)


def test_cases_reach_both_ends_and_ties():
    chosen = {name: search_of(*tables)[0] for name, tables in cases().items()}
    assert chosen["every code too fast"] == 0
    assert chosen["every code too slow"] == 63
    assert chosen["code 63 from the last compare"] == 63
    assert chosen["code 62 from the last compare"] == 62
    assert chosen["code 1 from the last compare"] == 1
    assert chosen["512 up to code 31"] == 31
    assert chosen["tie at 20 below"] == 20
    assert chosen["tie at 20 above"] == 20
    assert chosen["nearer above by one"] == 21
    assert chosen["nearer below by one"] == 20
    assert len(set(chosen.values())) > 20
