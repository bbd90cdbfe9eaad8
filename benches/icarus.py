"""Compile and run one testbench in Icarus, for the logic and model benches and the model's records."""

import os
import re
import subprocess
from pathlib import Path

CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
CELL_LIBRARY = [CELLS / "sg13g2_stdcell.v", CELLS / "sg13g2_udp.v"]
# the law's parameter list and factors, model/law_parameters.svh and law_terms.svh, included by the model and its testbenches
INCLUDE = Path(__file__).resolve().parent.parent / "model"


class IcarusError(RuntimeError):
    """A testbench that did not compile, did not run through, or complained."""


def parameters(top, values):
    """iverilog -P options setting the top module's parameters."""
    return [f"-P{top}.{key}={float(value)!r}" for key, value in values.items()]


def simulate(folder, name, top, sources, options=(), libraries=(), plusargs=()):
    """Compile and run; returns vvp's output. Logs go to NAME.compile.log and NAME.log in folder.

    No limit in seconds here, as one fails a sound run on a loaded machine: trim_sar_tb ends by its own
    watchdog in simulated time, and signoff's time-out of each bench bounds the whole command.
    """
    for source in [*sources, *libraries]:
        if not Path(source).is_file():
            raise IcarusError(f"missing source {source}")
    binary = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-I", str(INCLUDE), "-s", top, "-o", str(binary), *options, *map(str, sources)]
    for library in libraries:
        command += ["-l", str(library)]
    compiled = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{name}.compile.log").write_text(" ".join(command) + "\n" + compiled.stdout + compiled.stderr)
    # iverilog exits 0 on a -P value that it can't take, so its messages are read too
    if compiled.returncode != 0 or re.search(r"\berror\b", compiled.stdout + compiled.stderr, re.I):
        raise IcarusError(f"iverilog failed on {name} (exit {compiled.returncode}), see {name}.compile.log")
    ran = subprocess.run(["vvp", "-n", str(binary), *plusargs], capture_output=True, text=True)
    (folder / f"{name}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise IcarusError(f"vvp failed on {name} (exit {ran.returncode}), see {name}.log")
    if ran.stderr.strip():
        raise IcarusError(f"vvp wrote to stderr on {name}, see {name}.log")
    return ran.stdout
