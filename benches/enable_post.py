#!/usr/bin/env python3
"""settle_us of enable: from en rising until every cycle of ph1 stays within 2% of the final frequency,
the mean of the last ten cycles."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError, frequency_settle, read_wrdata  # noqa: E402
from run_log import printed, run_folder  # noqa: E402

try:
    folder = run_folder()
    enable = printed(folder, "enable_us") * 1e-6
    supply = printed(folder, "supply_v")
    time, (phase,) = read_wrdata(folder / "enable.dat", 1)
    settle, final = frequency_settle(time, phase, supply / 2, enable, final_cycles=10)
    print(f"settle_us = {1e6 * settle:.4f}")
    print(f"final_mhz = {final / 1e6:.4f}")
except (MeasureError, OSError, ValueError) as error:
    print(f"enable: {error}", file=sys.stderr)
    sys.exit(1)
