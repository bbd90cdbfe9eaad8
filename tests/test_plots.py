import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import plots  # noqa: E402
from plots import PlotError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

# F0 is the frequency at the reset code, range 1 and fine code 32 (code 96, position 64)
LAW = {"F0_MHZ": 50.0, "LADDER_SLOPE": 8.0e-3, "LADDER_CURVE": -1.0e-5, "TC1_0": -1.0e-4, "TC2_0": 2.0e-6,
       "TC1_20": -1.0e-4, "TC2_20": 2.0e-6, "TC1_64": -1.0e-4, "TC2_64": 2.0e-6, "TC1_108": -1.0e-4, "TC2_108": 2.0e-6,
       "TC1_150": -1.0e-4, "TC2_150": 2.0e-6, "SUPPLY_COEFF": 0.01, "SPREAD_STEP": 1.1e-3, "GAP_NS": 1.3, "START_NS": 28.0}
RESET = 96


def trapezoid(time, period, rise, high, supply=3.3, edge=50e-12):
    """Rises through half the supply at rise + k*period and falls `high` later."""
    phase = np.mod(time - rise + edge / 2, period)
    return supply * np.clip(np.minimum(phase / edge, (high + edge - phase) / edge), 0, 1)


def write_law(folder, corner, **changes):
    path = folder / "law.json"
    path.write_text(json.dumps({"corner": corner, **LAW, **changes}))
    return path


# bench logs and decks

def test_figure_lines_of_a_clock_log():
    path = CASES / "plots_clock_command.log"
    assert plots.clock_point(path) == (31, pytest.approx(49.6128, abs=1e-6))
    assert plots.read_figures(path)["duty_pct"] == [42.187, 41.777]


def test_garbled_figure_line_fails_naming_the_file():
    with pytest.raises(PlotError, match="plots_clock_garbled.log"):
        plots.clock_point(CASES / "plots_clock_garbled.log")


@pytest.mark.parametrize("text", ["code = 31\n", "code = 31\nfreq_mhz = 50.1\nfreq_mhz = 50.2\n",
                                  "code = 31.5\nfreq_mhz = 50.1\n", "code = 256\nfreq_mhz = 50.1\n",
                                  "code = 31\nfreq_mhz = -50.1\n", "code = 31\nfreq_mhz = nan\n"])
def test_clock_point_needs_one_code_and_one_frequency(tmp_path, text):
    path = tmp_path / "command.log"
    path.write_text(text)
    with pytest.raises(PlotError, match="command.log"):
        plots.clock_point(path)


def test_missing_log_fails_naming_it(tmp_path):
    with pytest.raises(PlotError, match="nowhere.log"):
        plots.clock_point(tmp_path / "nowhere.log")


def test_enable_time_from_the_deck():
    assert plots.deck_parameter(CASES / "plots_enable_run.sp", "t_en_us") == 2.0
    assert plots.deck_parameter(CASES / "plots_enable_run.sp", "vdd") == 3.3


@pytest.mark.parametrize("line", [".param vsup = {vdd} ramp_us = 1\n", ".param t_en_us = {ramp_us + 1}\n",
                                  "* .param t_en_us = 2\n", ".param t_en_us = 2u\n"])
def test_enable_time_missing_or_not_a_number_fails(tmp_path, line):
    deck = tmp_path / "run.sp"
    deck.write_text("* deck\n" + line + ".end\n")
    with pytest.raises(PlotError, match="run.sp"):
        plots.deck_parameter(deck, "t_en_us")


def test_first_folder_with_a_source_wins(tmp_path):
    for name in ("first", "second"):
        (tmp_path / name / "spec/model/typ").mkdir(parents=True)
    (tmp_path / "second/spec/model/typ/law.json").write_text("{}")
    runs = plots.Runs([tmp_path / "first", tmp_path / "second"])
    assert runs.find("model/typ/law.json") == tmp_path / "second/spec/model/typ/law.json"
    (tmp_path / "first/spec/model/typ/law.json").write_text("{}")
    assert runs.find("model/typ/law.json") == tmp_path / "first/spec/model/typ/law.json"
    with pytest.raises(PlotError, match="points.json"):
        runs.find("model/typ/points.json")


# model bench

def test_law_gives_known_frequencies(tmp_path):
    law = plots.read_law(write_law(tmp_path, "typ"), "typ")
    assert plots.law_mhz(law, RESET, 25.0) == pytest.approx(50.0, rel=1e-12)
    assert plots.law_mhz(law, RESET, 125.0) == pytest.approx(50.5, rel=1e-12)
    assert plots.law_mhz(law, RESET, -40.0) == pytest.approx(50.0 * (1 + 0.0065 + 0.00845), rel=1e-12)
    bottom = math.exp(-64 * 8.0e-3 - 64 * 64 * 1.0e-5)
    assert plots.law_mhz(law, 0, 25.0) == pytest.approx(50.0 * bottom, rel=1e-12)
    assert plots.law_mhz(law, 0, 125.0, 3.6) == pytest.approx(50.0 * bottom * 1.01 * 1.003, rel=1e-12)
    assert plots.law_mhz(law, 255, 25.0) == pytest.approx(50.0 * math.exp(95 * 8.0e-3 - 95 * 95 * 1.0e-5), rel=1e-12)


def test_law_takes_the_temperature_terms_of_its_code(tmp_path):
    law = plots.read_law(write_law(tmp_path, "fast", TC1_20=3.0e-4, TC2_20=0.0, TC1_108=-3.0e-4, TC2_108=0.0), "fast")
    ratio = math.exp(-44 * 8.0e-3 - 44 * 44 * 1.0e-5)
    assert plots.law_mhz(law, 20, 125.0) == pytest.approx(50.0 * ratio * 1.03, rel=1e-12)
    assert plots.law_mhz(law, RESET, 125.0) == pytest.approx(50.5, rel=1e-12)


@pytest.mark.parametrize("changes", [{"TC2_64": None}, {"F0_MHZ": "50"}, {"LADDER_SLOPE": -8.0e-3}, {"corner": "fast"},
                                     {"GAP_NS": True}, {"SUPPLY_COEFF": None}])
def test_law_garbled_or_for_another_corner_fails(tmp_path, changes):
    law = {key: value for key, value in {**LAW, "corner": "typ", **changes}.items() if value is not None}
    (tmp_path / "law.json").write_text(json.dumps(law))
    with pytest.raises(PlotError, match="law.json"):
        plots.read_law(tmp_path / "law.json", "typ")


def test_law_not_json_fails(tmp_path):
    (tmp_path / "law.json").write_text('{"F0_MHZ": 50.0,')
    with pytest.raises(PlotError, match="law.json"):
        plots.read_law(tmp_path / "law.json", "typ")


def test_points_at_the_trim_condition(tmp_path):
    point = {"code": 8, "temperature": 25.0, "supply": 3.3, "fitted": False, "transistor_hz": 36.5e6, "model_hz": 36.4e6}
    others = [dict(point, temperature=-40.0), dict(point, supply=2.7), dict(point, code=32, fitted=True)]
    path = tmp_path / "points.json"
    path.write_text(json.dumps([point, *others]))
    chosen = plots.trim_condition_points(plots.read_points(path), path)
    assert [(entry["code"], entry["fitted"]) for entry in chosen] == [(8, False), (32, True)]


@pytest.mark.parametrize("points", [[], {"code": 8}, [{"code": 8, "temperature": 25.0, "supply": 3.3}],
                                    [{"code": 8, "temperature": 25.0, "supply": 3.3, "fitted": "no",
                                      "transistor_hz": 1e6, "model_hz": 1e6}],
                                    [{"code": 8, "temperature": 25.0, "supply": 3.3, "fitted": True,
                                      "transistor_hz": 0.0, "model_hz": 1e6}]])
def test_garbled_points_fail(tmp_path, points):
    path = tmp_path / "points.json"
    path.write_text(json.dumps(points))
    with pytest.raises(PlotError, match="points.json"):
        plots.read_points(path)


# waveforms

def test_gaps_of_a_synthetic_two_phase_clock():
    time = np.arange(0, 100e-9, 5e-12)
    phase1 = trapezoid(time, 20e-9, 0.0, 8.5e-9)
    phase2 = trapezoid(time, 20e-9, 9.7e-9, 8.5e-9)
    gaps = plots.phase_gaps(time, phase1, phase2, 1.65)
    after_ph1 = [end - start for start, end in gaps if abs((start % 20e-9) - 8.5e-9) < 0.1e-9]
    after_ph2 = [end - start for start, end in gaps if abs((start % 20e-9) - 18.2e-9) < 0.1e-9]
    assert len(after_ph1) == 5 and len(after_ph2) == 4
    assert after_ph1 == [pytest.approx(1.2e-9, rel=0.01)] * 5
    assert after_ph2 == [pytest.approx(1.8e-9, rel=0.01)] * 4
    assert [start for start, _ in gaps] == sorted(start for start, _ in gaps)


def test_phase_window_holds_three_whole_cycles():
    time = np.arange(0, 200e-9, 10e-12)
    start, end = plots.phase_window(time, trapezoid(time, 20e-9, 1e-9, 8.5e-9), 1.65)
    assert start == pytest.approx(101e-9 - 3e-9, abs=0.05e-9)
    assert end == pytest.approx(161e-9 + 3e-9, abs=0.05e-9)


def test_start_from_en_on_a_synthetic_record():
    time = np.arange(0, 400e-9, 10e-12)
    phase1 = np.where(time > 130e-9, trapezoid(time, 20e-9, 1e-9, 8e-9), 0.0)
    start, end, first = plots.start_window(time, phase1, 1.65, 100e-9)
    assert first == pytest.approx(141e-9, abs=0.05e-9)
    assert start == pytest.approx(80e-9)
    assert end == pytest.approx(149e-9 + 3.5 * 20e-9, abs=0.05e-9)


def test_short_record_fails():
    time = np.arange(0, 60e-9, 10e-12)
    with pytest.raises(PlotError):
        plots.start_window(time, trapezoid(time, 20e-9, 1e-9, 8e-9), 1.65, 0.0)


def test_garbled_waveform_fails_naming_it(tmp_path):
    path = tmp_path / "macro.dat"
    path.write_text("0 0 0 0\n1e-9 3.3 1e-9\n")
    with pytest.raises(PlotError, match="macro.dat"):
        plots.read_waveform(path, 2)


# the whole script on tiny inputs

def tiny_run(folder):
    spec = folder / "spec"
    for corner, code in (("typ", 92), ("slow", 162), ("fast", 25)):
        for temperature, supply in ((25, 3.3), *plots.DRIFT_POINTS):
            run = spec / f"clock/{corner}_temp_{temperature:g}_vdd_{supply:g}"
            run.mkdir(parents=True)
            (run / "command.log").write_text(f"code = {code}\nfreq_mhz = {50 + temperature / 200:.4f}\n")
        model = spec / f"model/{corner}"
        model.mkdir(parents=True)
        write_law(model, corner)
        (model / "points.json").write_text(json.dumps([
            {"code": point, "temperature": 25.0, "supply": 3.3, "fitted": point in (0, 96, 255),
             "transistor_hz": 1e6 * plots.law_mhz(LAW, point, 25.0), "model_hz": 1e6 * plots.law_mhz(LAW, point, 25.0)}
            for point in (0, 40, 96, 255)]))

    time = np.arange(0, 200e-9, 20e-12)
    (spec / "macro/typ").mkdir(parents=True)
    phase1, phase2 = trapezoid(time, 20e-9, 0.0, 8.5e-9), trapezoid(time, 20e-9, 9.7e-9, 8.5e-9)
    np.savetxt(spec / "macro/typ/macro.dat", np.column_stack([time, phase1, time, phase2]))
    (spec / "enable/typ").mkdir(parents=True)
    np.savetxt(spec / "enable/typ/enable.dat", np.column_stack([time, np.where(time > 80e-9, phase1, 0.0)]))
    (spec / "enable/typ/run.sp").write_text("* enable\n.param t_en_us = 0.05\n.end\n")


def test_script_writes_every_plot_from_tiny_inputs(tmp_path, capsys):
    tiny_run(tmp_path / "run")
    assert plots.main(["--run", str(tmp_path / "run"), "--out", str(tmp_path / "out")]) == 0
    written = sorted(path.name for path in (tmp_path / "out").iterdir())
    assert written == sorted(plots.PLOTS)
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 4
    assert any("phases.png" in line and "macro.dat" in line for line in lines)


def test_script_fails_on_a_missing_source_and_writes_no_plot_for_it(tmp_path, capsys):
    tiny_run(tmp_path / "run")
    (tmp_path / "run/spec/model/slow/law.json").unlink()
    assert plots.main(["--run", str(tmp_path / "run"), "--out", str(tmp_path / "out")]) == 1
    written = sorted(path.name for path in (tmp_path / "out").iterdir())
    assert written == ["enable_start.png", "phases.png"]
    assert "model/slow/law.json" in capsys.readouterr().err
