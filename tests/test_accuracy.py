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
