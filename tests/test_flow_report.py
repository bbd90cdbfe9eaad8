import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("trim_flow", ROOT / "flow" / "flow.py")
trim_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_flow)


def slacks_of(name):
    return trim_flow.read_worst_slacks(trim_flow.read_report(CASES / name))


# Timing logs

def test_known_corner_logs():
    assert slacks_of("flow_timing_slow.log") == {"setup": 0.8901, "hold": 0.3804}
    assert slacks_of("flow_timing_fast.log") == {"setup": 1.3927, "hold": 0.1322}


def test_negative_slack_keeps_its_sign():
    assert slacks_of("flow_timing_negative.log") == {"setup": -0.215, "hold": 0.041}


def test_path_slacks_are_not_taken_for_the_worst():
    # The path in the log ends in "0.890 slack (MET)"; only the report_worst_slack line counts.
    text = (CASES / "flow_timing_slow.log").read_text().replace("worst slack max 0.8901",
                                                               "worst slack max 0.7000")
    assert trim_flow.read_worst_slacks(text)["setup"] == 0.7


@pytest.mark.parametrize("name", ["flow_timing_garbled.log", "flow_timing_truncated.log",
                                  "flow_timing_unconstrained.log"])
def test_bad_logs_fail(name):
    with pytest.raises(trim_flow.FlowError):
        slacks_of(name)


def test_repeated_figure_fails():
    text = (CASES / "flow_timing_slow.log").read_text() + "worst slack max 0.9000\n"
    with pytest.raises(trim_flow.FlowError):
        trim_flow.read_worst_slacks(text)


def test_missing_log_fails():
    with pytest.raises(trim_flow.FlowError):
        trim_flow.read_report(CASES / "flow_timing_none.log")


# Worst over corners

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_over_corners_in_either_order(order):
    measured = {"slow": slacks_of("flow_timing_slow.log"), "fast": slacks_of("flow_timing_fast.log")}
    worst = trim_flow.worst_over_corners({corner: measured[corner] for corner in order})
    assert worst == {"setup": 0.8901, "hold": 0.1322}


@pytest.mark.parametrize("first, second", [((-0.2, 0.3), (0.5, -0.1)), ((0.5, -0.1), (-0.2, 0.3))])
def test_setup_and_hold_are_picked_apart(first, second):
    slacks = {"slow": dict(zip(("setup", "hold"), first)),
              "fast": dict(zip(("setup", "hold"), second))}
    assert trim_flow.worst_over_corners(slacks) == {"setup": -0.2, "hold": -0.1}


def test_no_corner_fails():
    with pytest.raises(trim_flow.FlowError):
        trim_flow.worst_over_corners({})


# Metadata report

def test_known_metadata():
    figures = trim_flow.read_metadata((CASES / "flow_metadata.json").read_text())
    assert figures == {"violations": 3, "cells": 498, "cell_area_um2": 6709.65}


@pytest.mark.parametrize("name", ["flow_metadata_garbled.json", "flow_metadata_no_drc.json",
                                  "flow_metadata_na.json"])
def test_bad_metadata_fails(name):
    with pytest.raises(trim_flow.FlowError):
        trim_flow.read_metadata((CASES / name).read_text())


# Configuration

def test_flow_script_config_and_constraints_name_one_design():
    config = (ROOT / "flow" / "config.mk").read_text()
    assert f"export DESIGN_NAME = {trim_flow.DESIGN}\n" in config
    assert f"export SDC_FILE = $(FLOW_DIR)/{trim_flow.DESIGN}.sdc\n" in config
    constraints = (ROOT / "flow" / f"{trim_flow.DESIGN}.sdc").read_text()
    assert f"\ncurrent_design {trim_flow.DESIGN}\n" in constraints


def test_flow_reads_every_module_of_the_block():
    config = (ROOT / "flow" / "config.mk").read_text()
    line = next(line for line in config.splitlines() if line.startswith("export VERILOG_FILES = "))
    files = [word.replace("$(PROJECT_DIR)", str(ROOT)) for word in line.split(" = ", 1)[1].split()]
    assert sorted(Path(name).name for name in files) == ["ssc_mod.sv", "trim_logic.sv", "trim_sar.sv"]
    assert all(Path(name).is_file() for name in files)
