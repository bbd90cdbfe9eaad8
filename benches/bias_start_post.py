#!/usr/bin/env python3
"""settle_us of bias_start: last exit of the normalised copy current from its 2% band, past the end of the ramp."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError, read_wrdata, settle_after  # noqa: E402
from run_log import printed, run_folder  # noqa: E402

BAND = 0.02
TAIL_US = 20.0

try:
    folder = run_folder()
    ramp_end = printed(folder, "ramp_end_us") * 1e-6
    time, (current,) = read_wrdata(folder / "bias_start.dat", 1)
    if time[-1] < ramp_end + TAIL_US * 1e-6:
        raise MeasureError(f"the run ends {1e6 * (time[-1] - ramp_end):.1f} us after the ramp, {TAIL_US} us needed")
    print(f"settle_us = {1e6 * settle_after(time, current, 1.0, BAND, ramp_end):.4f}")
except (MeasureError, OSError, ValueError) as error:
    print(f"bias_start: {error}", file=sys.stderr)
    sys.exit(1)
