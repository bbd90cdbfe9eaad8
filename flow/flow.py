#!/usr/bin/env python3
"""OpenROAD flow of trim_logic, with the routed design timed at the slow and fast corners."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "trim_logic"
THREADS = 3
CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
FLOW_FOLDERS = ("logs", "objects", "reports", "results")
DRC_KEY = "detailedroute__route__drc_errors"
CELLS_KEY = "finish__design__instance__count__stdcell"
AREA_KEY = "finish__design__instance__area__stdcell"

SLACK_LINE = re.compile(r"^worst slack (max|min)\s+(\S+)\s*$", re.MULTILINE)


class FlowError(Exception):
    pass


def read_report(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def read_worst_slacks(text):
    """Setup and hold slack in ns from the report_worst_slack lines of one timing log."""
    found = {}
    for kind, value in SLACK_LINE.findall(text):
        if kind in found:
            raise FlowError(f"worst slack {kind} is reported twice")
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"worst slack {kind} is not a number: {value!r}") from None
        # OpenSTA reports an infinite slack where no path is constrained.
        if not math.isfinite(number) or abs(number) >= 1e6:
            raise FlowError(f"worst slack {kind} is {value}, so nothing is constrained")
        found[kind] = number
    missing = sorted({"max", "min"} - found.keys())
    if missing:
        raise FlowError("no line 'worst slack " + "' or 'worst slack ".join(missing) + "'")
    return {"setup": found["max"], "hold": found["min"]}


def worst_over_corners(slacks):
    """Least setup and hold slack over {corner: {"setup": ns, "hold": ns}}."""
    if not slacks:
        raise FlowError("no corner was timed")
    return {kind: min(corner[kind] for corner in slacks.values()) for kind in ("setup", "hold")}


def read_metadata(text):
    """Routing violations, cell count and cell area from the flow's metadata report."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"the metadata report is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError("the metadata report is not a JSON object")

    figures = {}
    for name, key, kinds in (("violations", DRC_KEY, (int,)),
                             ("cells", CELLS_KEY, (int,)),
                             ("cell_area_um2", AREA_KEY, (int, float))):
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, kinds) or value < 0:
            raise FlowError(f"{key} is {value!r} in the metadata report")
        figures[name] = value
    return figures


def run(command, log, cwd, env):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=handle,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode} (log {log})")


def run_flow(work, flow_home, env):
    # make decides by file times alone, so an earlier run's results would hide a changed
    # configuration; the flow's folders are emptied first.
    for folder in FLOW_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)

    command = ["make", "-f", str(flow_home / "Makefile"),
               f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}", f"WORK_HOME={work}",
               f"NUM_CORES={THREADS}", "finish", "metadata-generate"]
    run(command, work / "flow.log", work, env)


def time_corners(work, flow_home, env):
    results = work / "results" / PLATFORM / DESIGN / "base"
    odb = results / "6_final.odb"
    spef = results / "6_final.spef"
    for path in (odb, spef):
        if not path.is_file():
            raise FlowError(f"the flow left no {path}")

    slacks = {}
    for corner, lib in CORNER_LIBS.items():
        corner_env = dict(env,
                          TIMING_ODB=str(odb),
                          TIMING_SPEF=str(spef),
                          TIMING_SDC=str(FLOW_DIR / f"{DESIGN}.sdc"),
                          TIMING_LIB=str(flow_home / "platforms" / PLATFORM / "lib" / lib))
        log = work / f"timing_{corner}.log"
        run(["openroad", "-no_init", "-no_splash", "-threads", str(THREADS), "-exit",
             str(FLOW_DIR / "time_corner.tcl")], log, work, corner_env)
        slacks[corner] = read_worst_slacks(read_report(log))
    return slacks


def main():
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)

    # Python must not leave byte-code caches in the installed flow.
    env = dict(os.environ, PYTHONDONTWRITEBYTECODE="1")

    run_flow(work, flow_home, env)
    slacks = time_corners(work, flow_home, env)
    worst = worst_over_corners(slacks)
    metadata_path = work / "reports" / PLATFORM / DESIGN / "base" / "metadata.json"
    metadata = read_metadata(read_report(metadata_path))

    print(f"violations read from {metadata_path.relative_to(work)} ({DRC_KEY})")
    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")
    for corner, corner_slacks in slacks.items():
        print(f"setup_slack_{corner}_ns = {corner_slacks['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {corner_slacks['hold']:.4f}")
    print(f"violations = {metadata['violations']}")
    print(f"cells = {metadata['cells']}")
    print(f"cell_area_um2 = {metadata['cell_area_um2']:.1f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
