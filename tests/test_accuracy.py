import json

import pytest

import accuracy


def write_run(root, bench, point, text, log="run.log"):
    folder = root / bench / point
    folder.mkdir(parents=True)
    (folder / log).write_text(text)


def test_frequencies_compare_in_percent_and_times_plainly(tmp_path):
    write_run(tmp_path / "ours", "macro", "typ", "freq_mhz = 50.5\ngap_ns = 1.40\nnoise line\n")
    write_run(tmp_path / "converged", "macro", "typ", "freq_mhz = 50.0\ngap_ns = 1.43\n")
    rows = accuracy.compare(tmp_path / "ours", tmp_path / "converged")
    assert rows[0][:3] == ("macro", "typ", "freq_mhz")
    assert rows[0][5] == pytest.approx(1.0) and rows[0][6] == "%"
    assert rows[1][5] == pytest.approx(-0.03) and rows[1][6] == ""


def test_every_value_of_a_repeated_figure_in_order(tmp_path):
    write_run(tmp_path / "ours", "pushing", "slow", "freq_mhz = 38\nfreq_mhz = 40\n")
    write_run(tmp_path / "converged", "pushing", "slow", "freq_mhz = 40\nfreq_mhz = 38\n")
    rows = accuracy.compare(tmp_path / "ours", tmp_path / "converged")
    assert [round(row[5], 3) for row in rows] == [-5.0, 5.263]


def test_a_command_bench_reads_its_command_log(tmp_path):
    write_run(tmp_path / "ours", "clock", "typ_temp_25", "code = 30\n", "command.log")
    write_run(tmp_path / "converged", "clock", "typ_temp_25", "code = 31\n", "command.log")
    assert accuracy.compare(tmp_path / "ours", tmp_path / "converged")[0][5] == pytest.approx(-1)


def test_a_post_script_adds_its_figures(tmp_path):
    write_run(tmp_path / "ours", "enable", "slow", "dip_pct = 2.8\n")
    write_run(tmp_path / "converged", "enable", "slow", "dip_pct = 2.9\n")
    (tmp_path / "ours" / "enable" / "slow" / "post.log").write_text("settle_us = 0.0931\n")
    (tmp_path / "converged" / "enable" / "slow" / "post.log").write_text("settle_us = 0.0930\n")
    rows = accuracy.compare(tmp_path / "ours", tmp_path / "converged")
    assert [row[2] for row in rows] == ["settle_us"] and rows[0][5] == pytest.approx(1e-4)


def test_a_figure_printed_by_one_run_only_fails(tmp_path):
    write_run(tmp_path / "ours", "macro", "typ", "freq_mhz = 50.5\n")
    write_run(tmp_path / "converged", "macro", "typ", "idd_ua = 300\n")
    with pytest.raises(accuracy.AccuracyError, match="not printed alike"):
        accuracy.compare(tmp_path / "ours", tmp_path / "converged")


def test_no_common_run_or_no_log_fails(tmp_path):
    write_run(tmp_path / "ours", "macro", "typ", "freq_mhz = 50.5\n")
    (tmp_path / "converged" / "macro" / "slow").mkdir(parents=True)
    with pytest.raises(accuracy.AccuracyError, match="no run"):
        accuracy.compare(tmp_path / "ours", tmp_path / "converged")
    (tmp_path / "converged" / "macro" / "typ").mkdir()
    with pytest.raises(accuracy.AccuracyError, match="no run.log, post.log"):
        accuracy.compare(tmp_path / "ours", tmp_path / "converged")


def test_a_run_pair_with_no_figure_fails(tmp_path):
    write_run(tmp_path / "ours", "macro", "typ", "clock bench failed\n")
    write_run(tmp_path / "converged", "macro", "typ", "timestep too small\n")
    with pytest.raises(accuracy.AccuracyError, match="neither run"):
        accuracy.compare(tmp_path / "ours", tmp_path / "converged")


def write_points(root, point, frequencies):
    folder = root / "model" / point
    (folder / "points.json").write_text(json.dumps([
        {"code": code, "temperature": 25.0, "supply": 3.3, "fitted": True, "transistor_hz": value, "model_hz": value}
        for code, value in frequencies.items()]))


def test_the_model_benchs_block_points_compare_in_percent(tmp_path):
    write_run(tmp_path / "ours", "model", "fast", "f0_mhz = 69.80\n", "command.log")
    write_run(tmp_path / "converged", "model", "fast", "f0_mhz = 69.83\n", "command.log")
    write_points(tmp_path / "ours", "fast", {32: 69.80e6, 0: 40.4e6})
    write_points(tmp_path / "converged", "fast", {32: 69.83e6, 0: 40.0e6})
    rows = {row[2]: row for row in accuracy.compare(tmp_path / "ours", tmp_path / "converged")}
    assert rows["point_0_25C_3.3V_mhz"][5] == pytest.approx(1.0)
    assert rows["point_32_25C_3.3V_mhz"][5] == pytest.approx(100 * (69.80 / 69.83 - 1))


def test_block_points_missing_from_one_run_fail(tmp_path):
    write_run(tmp_path / "ours", "model", "typ", "f0_mhz = 51.1\n", "command.log")
    write_run(tmp_path / "converged", "model", "typ", "f0_mhz = 51.1\n", "command.log")
    write_points(tmp_path / "ours", "typ", {32: 51.1e6, 0: 30e6})
    write_points(tmp_path / "converged", "typ", {32: 51.1e6})
    with pytest.raises(accuracy.AccuracyError, match="different block points"):
        accuracy.compare(tmp_path / "ours", tmp_path / "converged")
