#!/usr/bin/env python3
"""Clock bench: trim search at 25 C and 3.3 V, then the final run at the row's temperature and supply."""

import fcntl
import hashlib
import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError, cycle_means, cycle_periods, frequency, path_skew, phase_figures  # noqa: E402
from ngspice_session import Session, SimulationError  # noqa: E402
import trim_search  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

TRIM_TEMP = 25.0
TRIM_SUPPLY = 3.3
RAMP_US = 1.0
ENABLE_US = 1.5        # 0.5 us after the 1 us ramp; at slow vdd_int averages 1.156 V from 1.2 to 1.5 us, 1.201 V after
FIRST_SETTLE_US = 0.2  # en to the first window, through the rail's dip at en
SETTLE_US = 0.1        # after each code change; the DAC's bias lines settle with a time constant near 50 ns
TRIAL_US = 0.10        # five cycles; edges are interpolated, so the frequency is exact to the solver
FINAL_US = 0.2         # ten cycles for the final frequency, duty and gaps
RETRIES = 4            # windows that a trial may repeat while vdd_int still moves
RAIL_DRIFT_V = 0.15e-3  # vdd_int moving less than this within one window, so within 0.6 mV of its final value
PERIOD_DRIFT = 3e-4     # first and last period of a window this close, so within 0.02% of the final frequency
STEP = 20e-12
CORE_LEVEL = 0.6

DECK = """* clock bench
.include {header}
.include {netlist}
.include {root}/spice/ishi_tick.spice
.param vsup = {supply} ramp_us = {ramp} vref_delay_us = 0 vref_on = 1 t_en_us = {enable} t_off_us = 1e6 code = {code}
.include {root}/benches/macro_fixture.inc
.include {root}/benches/{dut}
.end
"""


def set_code(session, code, vddd):
    for bit in range(6):
        session.command(f"alter vcode{bit} dc = {vddd if code >> bit & 1 else 0.0}")


def load(session, folder, name, dut, supply, code):
    deck = folder / f"{name}.sp"
    deck.write_text(DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                                root=ROOT, supply=supply, ramp=RAMP_US, enable=ENABLE_US, code=code, dut=dut))
    session.command(f"source {deck}")


def rail_drift(session, start, stop):
    """vdd_int averaged over the window's last whole clock cycle, less that over its first."""
    time = session.vector("time")
    means = cycle_means(time, session.vector("v(xdut.vdd_int)"), session.vector("v(clk_trim)"), CORE_LEVEL,
                        start, stop)
    return float(means[-1] - means[0])


class Trials:
    """One transient, one trial window after another; frequencies measured once per code."""

    def __init__(self, session, vddd, end, trial_us=TRIAL_US, period_drift=PERIOD_DRIFT):
        self.session, self.vddd, self.end = session, vddd, end
        self.trial_us, self.period_drift = trial_us, period_drift
        self.now = (ENABLE_US + FIRST_SETTLE_US - SETTLE_US) * 1e-6
        self.frequencies = {}
        self.worst_drift = 0.0
        self.log = []

    def window(self, length_us):
        start = self.now
        self.now = start + length_us * 1e-6
        self.session.run_to(self.now, STEP, self.end)
        return start, self.now

    def measure(self, code):
        if code in self.frequencies:
            return self.frequencies[code]
        set_code(self.session, code, self.vddd)
        self.window(SETTLE_US)
        for _ in range(RETRIES):
            start, stop = self.window(self.trial_us)
            drift = rail_drift(self.session, start, stop)
            ends, periods = cycle_periods(self.session.vector("time"), self.session.vector("v(clk_trim)"), CORE_LEVEL)
            periods = periods[(ends - periods >= start) & (ends <= stop)]
            if periods.size < 2:
                raise MeasureError(f"{periods.size} whole cycles in a window at code {code}")
            settling = periods[0] / periods[-1] - 1
            if abs(drift) <= RAIL_DRIFT_V and abs(settling) <= self.period_drift:
                break
        else:
            raise MeasureError(f"code {code} still settling after {RETRIES} windows: vdd_int moved "
                               f"{1e3 * drift:.3f} mV, the period {100 * settling:.3f}%")
        self.worst_drift = max(self.worst_drift, abs(drift))
        measured = frequency(self.session.vector("time"), self.session.vector("v(clk_trim)"), CORE_LEVEL, start, stop)
        self.frequencies[code] = measured
        line = (f"trial code {code}: {measured / 1e6:.4f} MHz, count {trim_search.window_count(measured)}, "
                f"period settling {100 * settling:+.4f}%, vdd_int {1e3 * drift:+.4f} mV")
        self.log.append(line)
        print(line)
        return measured

    def count_at(self, code, windows):
        return trim_search.window_count(self.measure(code), windows)


def search_key(header, netlist):
    """What sets the trim search: the header without its point (title, temperature, supply) and the cells.

    The search runs at 25 C and 3.3 V whatever the row's point, so every point of a corner without
    mismatch finds the same code from the same trials."""
    point = ("*", ".temp", ".param vdd=")
    corner = [line for line in header.read_text().splitlines() if not line.startswith(point)]
    digest = hashlib.sha256("\n".join(corner).encode())
    digest.update(netlist.read_bytes())
    return digest.hexdigest()[:16]


def shared_search(folder, key, search):
    """Run search() once a corner: the first point's run searches, the others wait and read its result.

    The record lives beside the run folders, which every signoff run empties first. A run that finds
    no record after the lock (its searcher failed) searches itself."""
    record = folder.parent / f"trim_search_{key}.json"
    with open(folder.parent / f"trim_search_{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if record.exists():
            shared = json.loads(record.read_text())
            print(f"trim search shared from the run in {shared['folder']}")
            for line in shared["log"]:
                print(line)
            return shared
        result = search()
        result["folder"] = folder.name
        record.write_text(json.dumps(result))
        return result


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    row_temp = float(os.environ["SIGNOFF_TEMP"])
    row_supply = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    mismatch = "_mismatch" in Path(os.environ["SIGNOFF_HEADER"]).read_text()
    at_trim_point = row_temp == TRIM_TEMP and row_supply == TRIM_SUPPLY
    if mismatch and not at_trim_point:
        raise MeasureError("a mismatch sample is one draw, so it runs at the trim point only")

    # A sample keeps its draw only within one netlist, so its trials run on the whole macro. Without
    # mismatch the trials run on the frequency-setting blocks alone, at a fifth of the cost.
    session = Session(folder / "ngspice.log")

    def search():
        load(session, folder, "trials", "macro_dut.inc" if mismatch else "frequency_dut.inc", TRIM_SUPPLY, 32)
        session.command("save v(clk_trim) v(xdut.vdd_int)"
                        + (" v(ph1) v(ph2) v(xdut.p1) v(xdut.p2)" if mismatch else ""))
        session.command(f"option temp = {TRIM_TEMP}")
        session.new_transient()
        trials = Trials(session, vddd, (ENABLE_US + FIRST_SETTLE_US + 12 * RETRIES * (SETTLE_US + TRIAL_US)) * 1e-6)
        code, _ = trim_search.search(trials.count_at)
        step_code = min(code, trim_search.TOP_CODE - 1)
        trials.measure(step_code)
        trials.measure(step_code + 1)
        record = {"code": code, "step_code": step_code, "worst_drift": trials.worst_drift,
                  "frequencies": {str(key): value for key, value in trials.frequencies.items()}, "log": trials.log}
        return record, trials

    if mismatch:
        result, trials = search()
    else:
        result = shared_search(folder, search_key(Path(os.environ["SIGNOFF_HEADER"]),
                                                  Path(os.environ["SIGNOFF_NETLIST"])),
                               lambda: search()[0])
    code, step_code = result["code"], result["step_code"]
    frequencies = {int(key): value for key, value in result["frequencies"].items()}
    print(f"code = {code}")
    print(f"rail_drift_mv = {1e3 * result['worst_drift']:.4f}")
    print(f"step_pct = {100 * (frequencies[step_code + 1] / frequencies[step_code] - 1):.4f}")
    print(f"step_code = {step_code}")

    # final run: go on in the sample's own transient, or start the whole macro at the row's point
    if mismatch:
        set_code(session, code, vddd)
        trials.window(FIRST_SETTLE_US)
        start, end = trials.window(FINAL_US)
    else:
        load(session, folder, "final", "macro_dut.inc", row_supply, code)
        session.command("save v(clk_trim) v(ph1) v(ph2) v(xdut.p1) v(xdut.p2)")
        session.command(f"option temp = {row_temp}")
        end = (ENABLE_US + FIRST_SETTLE_US + FINAL_US) * 1e-6
        start = end - FINAL_US * 1e-6
        session.new_transient()
        session.run_to(end, STEP, end)

    time = session.vector("time")
    keep = time >= start
    time = time[keep]
    phase1, phase2 = session.vector("v(ph1)")[keep], session.vector("v(ph2)")[keep]
    core1, core2 = session.vector("v(xdut.p1)")[keep], session.vector("v(xdut.p2)")[keep]
    final = frequency(time, phase1, row_supply / 2)
    figures = phase_figures(time, phase1, phase2, row_supply)
    core = phase_figures(time, core1, core2, 2 * CORE_LEVEL)
    skew = [path_skew(time, inner, outer, CORE_LEVEL, row_supply / 2)
            for inner, outer in ((core1, phase1), (core2, phase2))]

    print(f"freq_mhz = {final / 1e6:.5f}")
    reference = frequencies[code]
    if at_trim_point:
        print(f"freq_err_pct = {100 * (final / trim_search.TARGET_HZ - 1):.4f}")
        print(f"trial_offset_pct = {100 * (final / reference - 1):.4f}")
    else:
        print(f"drift_pct = {100 * (final / reference - 1):.4f}")
    print(f"duty_pct = {figures['duty1_pct']:.3f}")
    print(f"duty_pct = {figures['duty2_pct']:.3f}")
    print(f"high_diff_ns = {figures['high_diff_ns']:.4f}")
    print(f"gap_ns = {figures['gap12_ns']:.4f}")
    print(f"gap_ns = {figures['gap21_ns']:.4f}")
    print(f"core_gap_ns = {min(core['gap12_ns'], core['gap21_ns']):.4f}")
    print(f"core_high_diff_ns = {core['high_diff_ns']:.4f}")
    print(f"path_skew_ns = {1e9 * max(skew, key=abs):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, KeyError, ValueError, OSError) as error:
        print(f"clock bench failed: {error}", file=sys.stderr)
        sys.exit(1)
