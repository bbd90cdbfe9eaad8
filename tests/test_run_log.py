import shutil
from pathlib import Path

import pytest

import run_log

CASES = Path(__file__).resolve().parent / "cases"


def test_last_printed_value_wins(tmp_path):
    shutil.copy(CASES / "run.log", tmp_path / "run.log")
    assert run_log.printed(tmp_path, "ramp_end_us") == 100.0
    assert run_log.printed(tmp_path, "supply_v") == 3.3


def test_missing_or_garbled_figure_fails(tmp_path):
    shutil.copy(CASES / "run.log", tmp_path / "run.log")
    with pytest.raises(ValueError):
        run_log.printed(tmp_path, "enable_us")
    with pytest.raises(ValueError):
        run_log.printed(tmp_path, "settle_us")


def test_missing_log_fails(tmp_path):
    with pytest.raises(OSError):
        run_log.printed(tmp_path, "supply_v")


def test_run_folder_needs_signoff(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(FileNotFoundError):
        run_log.run_folder()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert run_log.run_folder() == tmp_path
