import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

import logic

BENCH_LOG = """\
PASS load with en low, code: code follows code_in (173, then 211) within 10 ns with en low and 0 ring edges
FAIL corner law, 10.24 us window, sequence: window 1: DAC code 208 (3/16) (busy and steady 1), the rule tries 144 (2/16)
PASS corner law, 10.24 us window, counts: 12 windows each within one count of the model's frequency
FAIL corner law, 10.24 us window, choice: code 128, the rule picks 93 (1/29) from the model over 10.240 us windows
PASS start with en low: busy rose 0 times over three windows after en, done 1, code 93 (was 93)
summary: 5 checks, 2 failed
"""

RESET_LOG = """\
PASS clock stopped, in reset: code 01100000, done 0, busy 0
FAIL clock running, in reset: code 011xxx00, done 0, busy 0, 3 unknown bits
FAIL clock stopped, load low: code 01100000, done x, busy 0, 1 unknown bits
summary: 3 checks, 4 unknown bits
"""

LAW = {"F0_MHZ": 50.9, "LADDER_SLOPE": 8e-3, "LADDER_CURVE": -1.1e-5,
       "TC1_0": 3e-5, "TC1_20": 2e-5, "TC1_64": 1e-5, "TC1_108": -1e-5, "TC1_150": -4e-5,
       "TC2_0": -1.5e-7, "TC2_20": -1e-7, "TC2_64": -2e-7, "TC2_108": 1e-7, "TC2_150": 2e-7, "SUPPLY_COEFF": 0.0,
       "GAP_NS": 1.35, "START_NS": 20.0, "SPREAD_STEP": 1.1e-3, "vdd": 3.3, "temperature": 25.0}


def test_bench_log_counts():
    checks, failures = logic.parse_bench(BENCH_LOG)
    assert failures == 2
    assert len(checks) == 5
    assert checks[1] == ("FAIL", "corner law, 10.24 us window, sequence: window 1: DAC code 208 (3/16) "
                                 "(busy and steady 1), the rule tries 144 (2/16)")


def test_bench_log_without_summary_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_bench(BENCH_LOG.replace("summary: 5 checks, 2 failed\n", ""))


def test_unfinished_bench_fails():
    cut = BENCH_LOG.splitlines()[:3]
    with pytest.raises(logic.BenchError):
        logic.parse_bench("\n".join(cut) + "\n")
    with pytest.raises(logic.BenchError):
        logic.parse_bench("\n".join(cut) + "\nwatchdog: no summary after 20000 us\n")
    with pytest.raises(logic.BenchError):
        logic.parse_bench("")


def test_garbled_bench_line_fails():
    for garbled in ("PASX load with en low: fine", "VCD warning: no dump file", "PASS", "FAIL "):
        lines = BENCH_LOG.splitlines()
        lines.insert(2, garbled)
        with pytest.raises(logic.BenchError):
            logic.parse_bench("\n".join(lines) + "\n")


def test_summary_must_match_the_checks():
    with pytest.raises(logic.BenchError):
        logic.parse_bench(BENCH_LOG.replace("2 failed", "0 failed"))
    with pytest.raises(logic.BenchError):
        logic.parse_bench(BENCH_LOG.replace("5 checks", "6 checks"))
    with pytest.raises(logic.BenchError):
        logic.parse_bench("summary: 0 checks, 0 failed\n")


def test_reset_log_counts_unknown_bits():
    checks, unknowns = logic.parse_reset(RESET_LOG)
    assert unknowns == 4
    assert [verdict for verdict, _ in checks] == ["PASS", "FAIL", "FAIL"]


def test_reset_log_must_agree():
    with pytest.raises(logic.BenchError):
        logic.parse_reset(RESET_LOG.replace("4 unknown bits", "0 unknown bits"))
    with pytest.raises(logic.BenchError):
        logic.parse_reset(RESET_LOG.replace(", 1 unknown bits", ""))
    with pytest.raises(logic.BenchError):
        logic.parse_reset(RESET_LOG.replace("summary: 3 checks, 4 unknown bits\n", ""))
    with pytest.raises(logic.BenchError):
        logic.parse_reset(BENCH_LOG)


def write_laws(folder, laws):
    path = folder / "corner_laws.json"
    path.write_text(json.dumps(laws) if not isinstance(laws, str) else laws)
    return path


def test_laws_read_every_corner(tmp_path):
    laws = {corner: dict(LAW, F0_MHZ=value) for corner, value in (("typ", 50.9), ("slow", 36.5), ("fast", 69.5))}
    read = logic.read_laws(write_laws(tmp_path, laws))
    assert read["slow"]["F0_MHZ"] == 36.5
    assert read["fast"]["TC2_64"] == -2e-7
    assert read["typ"]["LADDER_SLOPE"] == 8e-3


def test_missing_or_garbled_laws_fail(tmp_path):
    good = {corner: dict(LAW) for corner in ("typ", "slow", "fast")}
    with pytest.raises(logic.BenchError):
        logic.read_laws(tmp_path / "none.json")
    with pytest.raises(logic.BenchError):
        logic.read_laws(write_laws(tmp_path, '{"typ": {"F0_MHZ": 50.9,'))
    with pytest.raises(logic.BenchError):
        logic.read_laws(write_laws(tmp_path, {"typ": good["typ"], "slow": good["slow"]}))
    for key, value in (("GAP_NS", None), ("F0_MHZ", "50.9"), ("TC1_64", True), ("TC2_108", float("inf")),
                       ("vdd", float("nan"))):
        broken = {corner: dict(law) for corner, law in good.items()}
        broken["fast"][key] = value
        with pytest.raises(logic.BenchError):
            logic.read_laws(write_laws(tmp_path, broken))
    del good["typ"]["temperature"]
    with pytest.raises(logic.BenchError):
        logic.read_laws(write_laws(tmp_path, good))


def test_laws_in_the_six_bit_keys_fail(tmp_path):
    renamed = {"TC1_20": "TC1_10", "TC1_64": "TC1_32", "TC1_108": "TC1_56",
               "TC2_20": "TC2_10", "TC2_64": "TC2_32", "TC2_108": "TC2_56"}
    old = {renamed.get(key, key): value for key, value in LAW.items()}
    with pytest.raises(logic.BenchError):
        logic.read_laws(write_laws(tmp_path, {corner: dict(old) for corner in ("typ", "slow", "fast")}))


def test_laws_with_three_temperature_positions_fail(tmp_path):
    old = {key: value for key, value in LAW.items() if key not in ("TC1_0", "TC1_150", "TC2_0", "TC2_150")}
    with pytest.raises(logic.BenchError):
        logic.read_laws(write_laws(tmp_path, {corner: dict(old) for corner in ("typ", "slow", "fast")}))


def test_parameters_name_the_bench():
    options = logic.parameters({key: float(value) for key, value in LAW.items()})
    assert "-Ptrim_sar_tb.F0_MHZ=50.9" in options
    assert "-Ptrim_sar_tb.TC2_64=-2e-07" in options
    assert "-Ptrim_sar_tb.TC1_108=-1e-05" in options
    assert "-Ptrim_sar_tb.VDD=3.3" in options
    assert "-Ptrim_sar_tb.TEMPERATURE=25.0" in options


def test_bench_that_cannot_compile_prints_no_figure(tmp_path, monkeypatch, capsys):
    broken = tmp_path / "broken_tb.sv"
    broken.write_text("module trim_sar_tb; initial begin\nendmodule\n")
    monkeypatch.setattr(logic, "BENCH", broken)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(logic.BenchError):
        logic.main()
    assert "failures" not in capsys.readouterr().out


def test_script_outside_signoff_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    ran = subprocess.run([sys.executable, str(Path(logic.__file__))], capture_output=True, text=True,
                         env=environment)
    assert ran.returncode != 0
    assert "failures" not in ran.stdout
