#!/usr/bin/env python3
"""Duty, high-time difference and gaps of the macro bench's phases from 0.3 us after en."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError, phase_figures, read_wrdata  # noqa: E402
from run_log import printed, run_folder  # noqa: E402

WINDOW_START = 1.8e-6

try:
    folder = run_folder()
    supply = printed(folder, "supply_v")
    time, (phase1, phase2) = read_wrdata(folder / "macro.dat", 2)
    keep = time >= WINDOW_START
    figures = phase_figures(time[keep], phase1[keep], phase2[keep], supply)
    print(f"duty_pct = {figures['duty1_pct']:.3f}")
    print(f"duty_pct = {figures['duty2_pct']:.3f}")
    print(f"high_diff_ns = {figures['high_diff_ns']:.4f}")
    print(f"gap_ns = {figures['gap12_ns']:.4f}")
    print(f"gap_ns = {figures['gap21_ns']:.4f}")
except (MeasureError, OSError, ValueError) as error:
    print(f"macro: {error}", file=sys.stderr)
    sys.exit(1)
