#!/usr/bin/env python3
"""Spread bench: the frequency-setting blocks at spread codes 16, 0 and 31, fine code at reset."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import clock  # noqa: E402
import trim_search  # noqa: E402
from measure import MeasureError  # noqa: E402
from ngspice_session import Session, SimulationError  # noqa: E402

# 16 first, where the deck's settled start already is
CODES = (16, 0, 31)


class SpreadTrials(clock.Trials):
    """Trials that step the spread code and keep the trim code where the deck set it."""

    def set_code(self, code):
        clock.set_spread(self.session, code, self.vddd)

    def report(self, code, measured, text):
        line = f"spread code {code}: {measured / 1e6:.4f} MHz, {text}"
        self.log.append(line)
        print(line)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    supply = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ["SIGNOFF_VDDD"])

    session = Session(folder / "ngspice.log")
    solver = clock.load(session, folder, "spread", "frequency_dut.inc", supply, trim_search.RESET_CODE)
    session.command("save v(clk_trim) v(xdut.vdd_int)")
    session.command(f"option temp = {temperature}")
    session.new_transient()
    length_us = (clock.ENABLE_US + clock.FIRST_SETTLE_US
                 + len(CODES) * (clock.SETTLE_US + clock.RETRIES * clock.TRIAL_US))
    trials = SpreadTrials(session, vddd, length_us * 1e-6, solver)
    frequencies = {code: trials.measure(code) for code in CODES}

    print(f"depth_pct = {100 * (frequencies[31] / frequencies[0] - 1):.4f}")
    for code in sorted(frequencies):
        print(f"f{code}_mhz = {frequencies[code] / 1e6:.5f}")
    print(f"length_us = {1e6 * trials.now:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, KeyError, ValueError, OSError) as error:
        print(f"spread bench failed: {error}", file=sys.stderr)
        sys.exit(1)
