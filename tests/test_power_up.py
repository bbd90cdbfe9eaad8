import numpy as np
import pytest

import power_up_post
from measure import MeasureError

SUPPLY = 3.3


def record(phase1_high, phase2_high, enable_high, stop=10e-6, step=0.1e-9):
    """Square waves built from lists of (start, end) high intervals."""
    time = np.arange(0, stop, step)

    def wave(intervals, level):
        values = np.zeros_like(time)
        for start, end in intervals:
            values[(time >= start) & (time < end)] = level
        return values

    return time, wave(phase1_high, SUPPLY), wave(phase2_high, SUPPLY), wave(enable_high, 1.2)


def clocked(start, end, period=20e-9, high=8.5e-9, delay=5e-9):
    return [(t + delay, t + delay + high) for t in np.arange(start, end - period, period)]


def test_clean_run_counts_cycles_and_finds_no_overlap():
    enable = [(2e-6, 3e-6), (4e-6, 5e-6)]
    phase1 = clocked(2e-6, 3e-6) + clocked(4e-6, 5e-6)
    phase2 = clocked(2e-6, 3e-6, delay=15e-9) + clocked(4e-6, 5e-6, delay=15e-9)
    time, ph1, ph2, en = record(phase1, phase2, enable)
    overlap, idle, cycles = power_up_post.figures(time, ph1, ph2, en, SUPPLY, 1.2, 0, 0.0, 2)
    assert overlap == 0.0
    assert idle == 0.0
    assert cycles == len(clocked(2e-6, 3e-6))


def test_overlap_is_measured_in_nanoseconds():
    enable = [(2e-6, 3e-6), (4e-6, 5e-6)]
    phase1 = clocked(2e-6, 3e-6, high=12e-9)
    phase2 = clocked(2e-6, 3e-6, delay=15e-9)
    time, ph1, ph2, en = record(phase1, phase2, enable)
    overlap, _, _ = power_up_post.figures(time, ph1, ph2, en, SUPPLY, 1.2, 0, 0.0, 2)
    assert overlap == pytest.approx(len(phase1) * 2.0, rel=0.1)


def test_a_phase_left_high_after_en_falls_is_idle_level_in_either_phase():
    enable = [(2e-6, 3e-6), (4e-6, 5e-6)]
    stuck = clocked(2e-6, 3e-6) + [(3.1e-6, 3.9e-6)]
    clean = clocked(2e-6, 3e-6, delay=15e-9)
    for phase1, phase2 in ((stuck, clean), (clean, stuck)):
        time, ph1, ph2, en = record(phase1, phase2, enable)
        _, idle, _ = power_up_post.figures(time, ph1, ph2, en, SUPPLY, 1.2, 0, 0.0, 2)
        assert idle == pytest.approx(100.0)


def test_phases_before_a_late_vref_count_as_idle():
    enable = [(2e-6, 5e-6), (6e-6, 7e-6)]
    phase1 = [(2.1e-6, 2.2e-6)] + clocked(4e-6, 5e-6)
    time, ph1, ph2, en = record(phase1, clocked(4e-6, 5e-6, delay=15e-9), enable)
    _, idle, _ = power_up_post.figures(time, ph1, ph2, en, SUPPLY, 1.2, 1, 3e-6, 2)
    assert idle == pytest.approx(100.0)
    _, idle, cycles = power_up_post.figures(time, ph1, ph2, en, SUPPLY, 1.2, 0, 0.0, 2)
    assert idle == 0.0
    assert cycles == len(phase1)


def test_absent_vref_reports_no_cycles_and_judges_the_whole_run():
    enable = [(2e-6, 3e-6), (4e-6, 5e-6)]
    time, ph1, ph2, en = record([(8e-6, 8.1e-6)], [], enable)
    _, idle, cycles = power_up_post.figures(time, ph1, ph2, en, SUPPLY, 1.2, 2, 0.0, 2)
    assert cycles is None
    assert idle == pytest.approx(100.0)


def test_en_never_high_fails():
    time, ph1, ph2, en = record([], [], [])
    with pytest.raises(MeasureError):
        power_up_post.figures(time, ph1, ph2, en, SUPPLY, 1.2, 0, 0.0, 2)


def test_a_count_of_en_windows_other_than_the_deck_drove_fails():
    enable = [(2e-6, 3e-6), (4e-6, 5e-6)]
    time, ph1, ph2, en = record(clocked(2e-6, 3e-6), [], enable)
    for pulses in (1, 5):
        with pytest.raises(MeasureError):
            power_up_post.figures(time, ph1, ph2, en, SUPPLY, 1.2, 0, 0.0, pulses)


def test_one_en_window_counts_its_cycles_and_judges_the_rest():
    enable = [(2e-6, 3e-6)]
    phase1 = clocked(2e-6, 3e-6)
    time, ph1, ph2, en = record(phase1, clocked(2e-6, 3e-6, delay=15e-9), enable)
    overlap, idle, cycles = power_up_post.figures(time, ph1, ph2, en, SUPPLY, 1.2, 0, 0.0, 1)
    assert (overlap, idle, cycles) == (0.0, 0.0, len(phase1))
    time, ph1, ph2, en = record(phase1 + [(3.5e-6, 3.6e-6)], [], enable)
    _, idle, _ = power_up_post.figures(time, ph1, ph2, en, SUPPLY, 1.2, 0, 0.0, 1)
    assert idle == pytest.approx(100.0)


def test_en_held_low_judges_the_whole_run_at_the_phase_level():
    time, ph1, ph2, en = record([], [], [])
    overlap, idle, cycles = power_up_post.figures(time, ph1, ph2, en, SUPPLY, 1.2, 0, 0.0, 0)
    assert (overlap, idle, cycles) == (0.0, 0.0, None)
    time, early, late, en = record([(0.5e-6, 0.6e-6)], [(9e-6, 9.5e-6)], [])
    for low, high in ((0.3 * early, 0.5 * late), (0.5 * late, 0.3 * early)):
        _, idle, _ = power_up_post.figures(time, low, high, en, SUPPLY, 1.2, 0, 0.0, 0)
        assert idle == pytest.approx(50.0)


def test_en_that_rises_when_held_low_fails():
    time, ph1, ph2, en = record([], [], [(2e-6, 3e-6)])
    with pytest.raises(MeasureError):
        power_up_post.figures(time, ph1, ph2, en, SUPPLY, 1.2, 0, 0.0, 0)


def write_run(folder, log, data):
    (folder / "run.log").write_text(log)
    if data is not None:
        (folder / "power_up.dat").write_text(data)


HOLD_LOG = "supply_v = 3.3\nvref_start_us = 0\nvref_case = 0\nen_pulses = 0\nenable_v = 1.2\n"


def wrdata_text(time, ph1, ph2, en):
    return "".join(f"{t:.6e} {a:.6e} {t:.6e} {b:.6e} {t:.6e} {c:.6e}\n" for t, a, b, c in zip(time, ph1, ph2, en))


def test_main_reads_a_held_low_run(tmp_path, monkeypatch, capsys):
    time, ph1, ph2, en = record([(1e-6, 1.2e-6)], [], [], stop=2e-6, step=1e-9)
    write_run(tmp_path, HOLD_LOG, wrdata_text(time, 0.2 * ph1, ph2, en))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    power_up_post.main()
    out = capsys.readouterr().out
    assert "idle_pct = 20.000" in out
    assert "run_cycles" not in out


def test_main_fails_on_missing_or_garbled_input(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    time, ph1, ph2, en = record([], [], [], stop=2e-6, step=1e-9)
    cases = [
        (HOLD_LOG, None),
        (HOLD_LOG.replace("en_pulses = 0\n", ""), wrdata_text(time, ph1, ph2, en)),
        (HOLD_LOG.replace("enable_v = 1.2", "enable_v = garbled"), wrdata_text(time, ph1, ph2, en)),
        (HOLD_LOG, "not a number here\n1 2\n"),
    ]
    for log, data in cases:
        for name in ("run.log", "power_up.dat"):
            (tmp_path / name).unlink(missing_ok=True)
        write_run(tmp_path, log, data)
        with pytest.raises((MeasureError, OSError, ValueError)):
            power_up_post.main()
