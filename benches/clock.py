#!/usr/bin/env python3
"""Clock bench: trim search at 25 C and 3.3 V on the whole macro, then the final run at the row's temperature and supply."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError, frequency, phase_figures  # noqa: E402
from ngspice_session import Session, SimulationError  # noqa: E402
import trim_search  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

TRIM_TEMP = 25.0
TRIM_SUPPLY = 3.3
RAMP_US = 1.0
ENABLE_US = 2.0      # en, 1 us after the ramp: bias_start settles within 0.07 us at every corner
FIRST_SETTLE_US = 0.3  # from en to the first window: the enable bench settles within 0.1 us at typ
SETTLE_US = 0.1      # after each code change: the DAC and the ring's bias lines settle in about 20 ns
TRIAL_US = 0.2       # a window of about 10 cycles; edges are interpolated, so the count is exact
FINAL_US = 0.4       # about 20 cycles for duty, gap and the final frequency
STEP = 20e-12

DECK = """* clock bench
.include {header}
.include {netlist}
.include {root}/spice/ishi_tick.spice
.param vsup = {supply} ramp_us = {ramp} vref_delay_us = 0 vref_on = 1 t_en_us = {enable} t_off_us = 1e6 code = 32
.include {root}/benches/macro_fixture.inc
.end
"""


def set_code(session, code, vddd):
    for bit in range(6):
        session.command(f"alter vcode{bit} dc = {vddd if code >> bit & 1 else 0.0}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    row_temp = float(os.environ["SIGNOFF_TEMP"])
    row_supply = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    deck = folder / "clock.sp"
    deck.write_text(DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                                root=ROOT, supply=TRIM_SUPPLY, ramp=RAMP_US, enable=ENABLE_US))

    session = Session(folder / "ngspice.log")
    session.command(f"source {deck}")
    session.command("save v(clk_trim) v(ph1) v(ph2)")
    session.command(f"option temp = {TRIM_TEMP}")

    # trim search, one trial window after another in one transient
    budget_us = ENABLE_US + FIRST_SETTLE_US + 8 * (SETTLE_US + TRIAL_US) + SETTLE_US + FINAL_US
    end = budget_us * 1e-6
    session.new_transient()
    now = (ENABLE_US + FIRST_SETTLE_US - SETTLE_US) * 1e-6
    frequencies = {}

    def count_at(code):
        nonlocal now
        set_code(session, code, vddd)
        start = now + SETTLE_US * 1e-6
        now = start + TRIAL_US * 1e-6
        session.run_to(now, STEP, end)
        measured = frequency(session.vector("time"), session.vector("v(clk_trim)"), 0.6, start, now)
        frequencies[code] = measured
        print(f"trial code {code}: {measured / 1e6:.4f} MHz, count {trim_search.window_count(measured)}")
        return trim_search.window_count(measured)

    code, _ = trim_search.search(count_at)
    print(f"code = {code}")
    # the ladder's step at the trim point: the search always measures its code and code+1
    pairs = sorted(lower for lower in frequencies if lower + 1 in frequencies)
    if pairs:
        lower = pairs[-1]
        print(f"step_pct = {100 * (frequencies[lower + 1] / frequencies[lower] - 1):.4f}")
        print(f"step_code = {lower}")

    # final run: continue the same transient at the trim point, or start anew at the row's point
    set_code(session, code, vddd)
    at_trim_point = row_temp == TRIM_TEMP and row_supply == TRIM_SUPPLY
    if at_trim_point:
        start = now + SETTLE_US * 1e-6
        session.run_to(end, STEP, end)
    else:
        session.command(f"alterparam vsup = {row_supply}")
        session.command(f"alterparam code = {code}")
        session.command("reset")
        session.command(f"option temp = {row_temp}")
        end = (ENABLE_US + FIRST_SETTLE_US + FINAL_US) * 1e-6
        start = end - FINAL_US * 1e-6
        session.new_transient()
        session.run_to(end, STEP, end)

    time = session.vector("time")
    phase1, phase2 = session.vector("v(ph1)"), session.vector("v(ph2)")
    final = frequency(time, phase1, row_supply / 2, start, end)
    figures = phase_figures(time[time >= start], phase1[time >= start], phase2[time >= start], row_supply)

    print(f"freq_mhz = {final / 1e6:.5f}")
    if at_trim_point:
        print(f"freq_err_pct = {100 * (final / trim_search.TARGET_HZ - 1):.4f}")
    else:
        reference = frequencies.get(code)
        if reference is None:
            raise MeasureError(f"code {code} was never measured at the trim point")
        print(f"drift_pct = {100 * (final / reference - 1):.4f}")
    print(f"duty_pct = {figures['duty1_pct']:.3f}")
    print(f"duty_pct = {figures['duty2_pct']:.3f}")
    print(f"high_diff_ns = {figures['high_diff_ns']:.4f}")
    print(f"gap_ns = {figures['gap12_ns']:.4f}")
    print(f"gap_ns = {figures['gap21_ns']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, KeyError, ValueError) as error:
        print(f"clock bench failed: {error}", file=sys.stderr)
        sys.exit(1)
