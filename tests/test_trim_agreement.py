"""trim_sar in Icarus and the clock bench's search must choose the same code from the same counts."""

import os
import random
import subprocess
from pathlib import Path

import pytest

import trim_search
from trim_search import code_of, position

ROOT = Path(__file__).resolve().parent.parent
HARNESS = ROOT / "tests" / "cases" / "trim_sar_counts_harness.sv"
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
CODES = 256
RESET_POSITION = position(trim_search.RESET_CODE)

# ladder positions of the range trials: bit 1 at range 2, then bit 0 at range 1 or 3, fine code 16
RANGE_TRIALS = (80, 48, 112)


def ladder(frequency_at_reset, ladder_a=180.0, ladder_b=308.0):
    """Counts of the model's ladder law with this frequency at the reset code."""
    def ratio(place):
        return (ladder_a + place) / (ladder_b - place)
    frequencies = [frequency_at_reset * ratio(position(code)) / ratio(RESET_POSITION) for code in range(CODES)]
    return ([trim_search.window_count(f) for f in frequencies],
            [trim_search.window_count(f, 2) for f in frequencies])


def step_at(boundary, low=512, high=513):
    """One window counts `low` up to ladder position `boundary` and `high` above it; two windows double that."""
    one = [low if position(code) <= boundary else high for code in range(CODES)]
    return one, [2 * count for count in one]


def with_pair(one, two, code, lower, upper):
    """The same tables with the last compare's two counts at code and the next code set."""
    two = list(two)
    two[code], two[code + 1] = lower, upper
    return list(one), two


def range_by_trials(range_code, boundary):
    """Range `range_code` kept or dropped by its two trials alone, every other code outside the range
    counting 513, then 512 up to fine code `boundary` (at least 16, the range's own trial) within it."""
    one = [513] * CODES
    for fine in range(64):
        one[code_of(range_code, fine)] = 512 if fine <= boundary else 513
    one[code_of(2, trim_search.RANGE_FINE)] = 512 if range_code & 2 else 513
    one[code_of(range_code & 2 | 1, trim_search.RANGE_FINE)] = 512 if range_code & 1 else 513
    return one, [2 * count for count in one]


def cases():
    named = {}
    for at_reset in (35e6, 39e6, 45e6, 50e6, 51e6, 58e6, 70e6, 80e6):
        named[f"ladder {at_reset / 1e6:g} MHz"] = ladder(at_reset)

    # both ends
    named["every code too fast"] = ([600 + position(code) for code in range(CODES)],
                                    [1200 + 2 * position(code) for code in range(CODES)])
    named["every code too slow"] = ([300] * CODES, [600] * CODES)
    named["code 254 from the last compare"] = with_pair(*step_at(158), code_of(3, 62), 1023, 1026)
    named["code 255 from the last compare"] = with_pair(*step_at(158), code_of(3, 62), 1020, 1026)
    named["code 0 at 513"] = step_at(-1)
    named["code 1 from the last compare"] = with_pair(*step_at(0), 0, 1018, 1027)

    # 512 is kept and 513 dropped, with the step at every ladder position, the range trials' among them
    for boundary in range(position(255) + 1):
        named[f"512 up to position {boundary}"] = step_at(boundary)

    # each range kept or dropped by its own trials, against every other code's count
    for range_code in range(4):
        for boundary in (16, 20, 40, 62, 63):
            named[f"range {range_code} by its trials, fine 512 up to {boundary}"] = range_by_trials(range_code, boundary)

    # a range trial's count one from 512 on either side
    for trial in RANGE_TRIALS:
        for count in (511, 512, 513, 514):
            one = [count if position(code) == trial else (511 if position(code) < trial else 514)
                   for code in range(CODES)]
            named[f"{count} at the range trial on position {trial}"] = (one, [2 * value for value in one])

    # ties keep the lower code, in every range
    for code in (0, 20, 40, code_of(1, 40), code_of(2, 25), code_of(3, 20), code_of(3, 62)):
        boundary = position(code)
        named[f"tie at {code} below"] = with_pair(*step_at(boundary), code, 1022, 1026)
        named[f"tie at {code} above"] = with_pair(*step_at(boundary), code, 1026, 1022)
        named[f"equal at {code}"] = with_pair(*step_at(boundary), code, 1030, 1030)
    named["nearer above by one"] = with_pair(*step_at(84), code_of(2, 20), 1021, 1026)
    named["nearer below by one"] = with_pair(*step_at(84), code_of(2, 20), 1022, 1027)

    generator = random.Random(20261225)
    for index in range(40):
        one, two = ladder(generator.uniform(30e6, 80e6), generator.uniform(150, 210), generator.uniform(280, 340))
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
            assert len(one) == len(two) == CODES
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


def test_cases_reach_both_ends_every_range_and_ties():
    searched = {name: search_of(*tables) for name, tables in cases().items()}
    chosen = {name: code for name, (code, _) in searched.items()}
    assert chosen["every code too fast"] == 0
    assert chosen["every code too slow"] == 255
    assert chosen["code 255 from the last compare"] == 255
    assert chosen["code 254 from the last compare"] == 254
    assert chosen["code 1 from the last compare"] == 1
    assert chosen["512 up to position 79"] == code_of(1, 47)
    assert chosen["512 up to position 80"] == code_of(2, 16)
    assert chosen["512 up to position 111"] == code_of(2, 47)
    assert chosen["512 up to position 112"] == code_of(3, 16)
    assert chosen["512 up to position 47"] == code_of(0, 47)
    assert chosen["512 up to position 48"] == code_of(1, 16)
    assert chosen["512 up to position 159"] == 255
    for boundary in range(position(255)):
        assert position(chosen[f"512 up to position {boundary}"]) == boundary
    assert chosen["tie at 20 below"] == 20
    assert chosen["tie at 20 above"] == 20
    for code in (0, 20, 40, code_of(1, 40), code_of(2, 25), code_of(3, 20), code_of(3, 62)):
        assert chosen[f"tie at {code} below"] == chosen[f"tie at {code} above"] == code
        assert chosen[f"equal at {code}"] == code
        assert searched[f"tie at {code} above"][1][-2:] == [(code, 2, 1026), (code + 1, 2, 1022)]
    assert chosen["nearer above by one"] == code_of(2, 21)
    assert chosen["nearer below by one"] == code_of(2, 20)
    for range_code in range(4):
        assert chosen[f"range {range_code} by its trials, fine 512 up to 20"] >> 6 == range_code
        assert chosen[f"range {range_code} by its trials, fine 512 up to 63"] == code_of(range_code, 63)
        assert len(searched[f"range {range_code} by its trials, fine 512 up to 63"][1]) == 8
    assert chosen["511 at the range trial on position 80"] >> 6 == 2
    assert chosen["513 at the range trial on position 80"] >> 6 == 1
    assert {code >> 6 for code in chosen.values()} == {0, 1, 2, 3}
    assert len(set(chosen.values())) > 60
