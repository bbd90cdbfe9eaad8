"""The make targets that simulate the macro build the ring's GDS first, from a fresh clone."""
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def dry_run(target):
    result = subprocess.run(["make", "-n", "-B", target], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()


def first(lines, text):
    hits = [index for index, line in enumerate(lines) if text in line]
    return hits[0] if hits else None


@pytest.mark.parametrize("target", ["sim", "laws", "accuracy-typ", "signoff"])
def test_layout_before_signoff(target):
    lines = dry_run(target)
    simulate = first(lines, "signoff ")
    layout = first(lines, "layout/ring.tcl")
    assert simulate is not None, f"make {target} runs no signoff command"
    assert layout is not None and layout < simulate, f"make {target} simulates before the ring's GDS is built"

