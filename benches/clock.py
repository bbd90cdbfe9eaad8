#!/usr/bin/env python3
"""Clock bench: trim search at 25 C and 3.3 V, then the final run at the row's temperature and supply."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError, crossings, cycle_means, cycle_periods, frequency, path_skew, phase_figures  # noqa: E402
from ngspice_session import Session, SimulationError  # noqa: E402
import mismatch_draws  # noqa: E402
import trim_search  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

TRIM_TEMP = 25.0
TRIM_SUPPLY = 3.3
ENABLE_US = 0.05       # the run starts from the settled operating point
FIRST_SETTLE_US = 0.2  # en to the first trial window, through the rail's dip at en; the settle checks follow
FINAL_SETTLE_US = 0.35  # en to the final window: from 0.2 us the frequency still read 0.02% high, converged
SETTLE_US = 0.1        # after each code change; the DAC's bias lines settle with a time constant near 50 ns
TRIAL_US = 0.10        # five cycles; edges are interpolated, so the frequency is exact to the solver
FINAL_US = 0.2         # ten cycles for the final frequency, duty and gaps
GAP_US = 1.0           # trim_sar's low time between windows, in which the ring settles on a new code
RETRIES = round((GAP_US - SETTLE_US) / TRIAL_US)  # a trial waits no longer than trim_sar does
SHORT_US = 0.08        # four cycles at 50 MHz, enough for a step of the search that is not close
SHORT_MARGIN = 0.005   # a short window decides once this far from the step's threshold beyond its settling
RAIL_DRIFT_V = 0.15e-3  # vdd_int moving less than this within one window, so within 0.6 mV of its final value
PERIOD_DRIFT = 3e-4     # first and last period this close: the window's mean within 0.02% of settled, in the 0.05% budget
STEP_BAND = 5e-4       # a trial's budget against the final run, 0.05%
STEP_WATCH_US = 0.6    # the first step of the search, watched for its settling
STEP_TAIL_US = 0.1     # the watch's last cycles, taken as the settled period
TRIAL_WINDOWS = 14     # trials a search can make: two range and six fine steps, two last codes, two step codes
STEP = 20e-12
SPREAD_BITS = 5
CORE_LEVEL = 0.6
RAIL_LEVEL_V = 1.2
RAIL_START_V = 0.05     # a settled start holds vdd_int this near the reference; a dead bias would not

DECK = """* clock bench
.include {header}
.include {netlist}
.include {root}/spice/ishi_tick.spice
.param vsup = {supply} ramp_us = 0 t_en_us = {enable} code = {code}
.include {root}/benches/macro_fixture.inc
.include {root}/benches/{dut}
.end
"""


def set_code(session, code, vddd):
    range_code, fine = trim_search.split(code)
    for bit in range(6):
        session.command(f"alter vcode{bit} dc = {vddd if fine >> bit & 1 else 0.0}")
    for bit in range(2):
        session.command(f"alter vrange{bit} dc = {vddd if range_code >> bit & 1 else 0.0}")


def set_spread(session, spread, vddd):
    for bit in range(SPREAD_BITS):
        session.command(f"alter vspread{bit} dc = {vddd if spread >> bit & 1 else 0.0}")


def load(session, folder, name, dut, supply, code):
    """Source a deck of dut at this supply and code; returns the solver settings that the header sets."""
    deck = folder / f"{name}.sp"
    deck.write_text(DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                                root=ROOT, supply=supply, enable=ENABLE_US, code=code, dut=dut))
    session.command(f"source {deck}")
    return {name: float(session.vector(name)[0])
            for name in ("session_bound", "session_reltol", "final_bound", "final_reltol")}


def check_start(session, until):
    """vdd_int from the operating point to en: flat, and near the reference."""
    time = session.vector("time")
    rail = session.vector("v(xdut.vdd_int)")[time <= until]
    if rail.size < 2:
        raise MeasureError("no vdd_int samples before en")
    if rail.max() - rail.min() > RAIL_DRIFT_V or abs(rail.mean() - RAIL_LEVEL_V) > RAIL_START_V:
        raise MeasureError(f"the start was not settled: vdd_int {rail.min():.4f} to {rail.max():.4f} V before en")


def rail_drift(session, start, stop):
    """vdd_int averaged over the window's last whole clock cycle, less that over its first."""
    time = session.vector("time")
    means = cycle_means(time, session.vector("v(xdut.vdd_int)"), session.vector("v(clk_trim)"), CORE_LEVEL,
                        start, stop)
    return float(means[-1] - means[0])


class Trials:
    """One transient, one trial window after another; frequencies measured once per code."""

    def __init__(self, session, vddd, end, solver, trial_us=TRIAL_US, period_drift=PERIOD_DRIFT):
        self.session, self.vddd, self.end, self.bound = session, vddd, end, solver["session_bound"]
        self.trial_us, self.period_drift = trial_us, period_drift
        self.now = 0.0
        self.frequencies = {}
        self.decided = {}
        self.worst_drift = 0.0
        self.log = []
        session.command(f"option reltol = {solver['session_reltol']:g}")
        self.window(ENABLE_US)
        check_start(session, self.now)
        self.window(FIRST_SETTLE_US - SETTLE_US)

    def window(self, length_us):
        start = self.now
        self.now = start + length_us * 1e-6
        self.session.run_to(self.now, STEP, self.end, self.bound)
        return start, self.now

    def set_code(self, code):
        set_code(self.session, code, self.vddd)

    def edges(self, start, stop):
        return window_edges(crossings(self.session.vector("time"), self.session.vector("v(clk_trim)"), CORE_LEVEL, 1),
                            start, stop)

    def report(self, code, measured, text):
        line = f"trial code {code}: {measured / 1e6:.4f} MHz, count {trim_search.window_count(measured)}, {text}"
        self.log.append(line)
        print(line)

    def measure(self, code, threshold=None):
        """Settled frequency at code. Given the search step's threshold, a short window answers first
        where it lies clearly to one side; such a reading answers the same threshold again at the same
        code (the fine search tries the range steps' codes once more), and nothing else."""
        if code in self.frequencies:
            return self.frequencies[code]
        if (code, threshold) in self.decided:
            self.report(code, self.decided[(code, threshold)], "short window, taken again")
            return self.decided[(code, threshold)]
        self.set_code(code)
        self.window(SETTLE_US)
        if threshold is not None:
            edges = self.edges(*self.window(SHORT_US))
            if edges.size >= 3:
                periods = np.diff(edges)
                settling = periods[0] / periods[-1] - 1
                short = (edges.size - 1) / (edges[-1] - edges[0])
                if clear_of(short, threshold, settling):
                    self.report(code, short, f"short window, period settling {100 * settling:+.4f}%")
                    self.decided[(code, threshold)] = short
                    return short
        for _ in range(RETRIES):
            start, stop = self.window(self.trial_us)
            drift = rail_drift(self.session, start, stop)
            edges = self.edges(start, stop)
            if edges.size < 3:
                raise MeasureError(f"{edges.size - 1} whole cycles in a {self.trial_us} us window at code {code}")
            periods = np.diff(edges)
            settling = periods[0] / periods[-1] - 1
            if abs(drift) <= RAIL_DRIFT_V and abs(settling) <= self.period_drift:
                break
        else:
            raise MeasureError(f"code {code} still settling after {RETRIES} windows: vdd_int moved "
                               f"{1e3 * drift:.3f} mV, the period {100 * settling:.3f}%")
        self.worst_drift = max(self.worst_drift, abs(drift))
        measured = (edges.size - 1) / (edges[-1] - edges[0])
        self.frequencies[code] = measured
        self.report(code, measured, f"period settling {100 * settling:+.4f}%, vdd_int {1e3 * drift:+.4f} mV")
        return measured

    def step_settling(self, code):
        """Settling time of the step from the present code to code, over one watch."""
        self.set_code(code)
        step, stop = self.window(STEP_WATCH_US)
        ends, periods = cycle_periods(self.session.vector("time"), self.session.vector("v(clk_trim)"), CORE_LEVEL)
        return settling_time(ends, periods, step, stop)

    def count_at(self, code, windows):
        threshold = (trim_search.WINDOW_PERIODS + 1) / trim_search.WINDOW_S if windows == 1 else None
        return trim_search.window_count(self.measure(code, threshold), windows)


def window_edges(edges, start, stop):
    """Rising edges inside [start, stop], less the first where four or more remain. The solver restarts
    at every stop of the transient, and the whole cycle after it can read up to 7 ps long."""
    edges = edges[(edges >= start) & (edges <= stop)]
    return edges[1:] if edges.size >= 5 else edges


def settling_time(ends, periods, step, stop):
    """Time from step to the end of the last cycle whose period lies outside STEP_BAND of the settled
    period, the mean over the last STEP_TAIL_US before stop. A cycle that began before step is left out."""
    keep = (ends - periods >= step) & (ends <= stop)
    ends, periods = ends[keep], periods[keep]
    tail = ends - periods >= stop - STEP_TAIL_US * 1e-6
    if tail.sum() < 2 or (~tail).sum() < 2:
        raise MeasureError(f"{periods.size} whole cycles in the watch after the step")
    settled = periods[tail].mean()
    outside = np.abs(periods / settled - 1) > STEP_BAND
    if outside[tail].any():
        raise MeasureError(f"the period is still {100 * STEP_BAND:g}% off in the watch's last {STEP_TAIL_US} us")
    if not outside.any():
        return float(ends[0] - periods[0] - step)
    return float(ends[outside][-1] - step)


def clear_of(measured, threshold, settling):
    """Whether a short window's frequency lies on one side of threshold by more than it can still move.

    The period settles exponentially with a time constant near 35 ns, so after a 60 ns window it has
    less than a quarter of the window's own first-to-last change left; three times that is allowed."""
    if not (measured > 0 and threshold > 0):
        raise MeasureError(f"no decision from {measured} Hz against {threshold} Hz")
    return abs(measured / threshold - 1) > SHORT_MARGIN + 3 * abs(settling)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    row_temp = float(os.environ["SIGNOFF_TEMP"])
    row_supply = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    mismatch = "_mismatch" in Path(os.environ["SIGNOFF_HEADER"]).read_text()
    at_trim_point = row_temp == TRIM_TEMP and row_supply == TRIM_SUPPLY
    if mismatch and not at_trim_point:
        raise MeasureError("a mismatch sample is one draw, so it runs at the trim point only")

    # trim search on the frequency-setting blocks alone
    session = Session(folder / "ngspice.log")
    solver = load(session, folder, "trials", "frequency_dut.inc", TRIM_SUPPLY, trim_search.RESET_CODE)
    if mismatch:
        names = mismatch_draws.draw_names(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
        draws = mismatch_draws.read_draws(session, names)
    session.command("save v(clk_trim) v(xdut.vdd_int)")
    session.command(f"option temp = {TRIM_TEMP}")
    session.new_transient()
    length_us = ENABLE_US + FIRST_SETTLE_US + STEP_WATCH_US + TRIAL_WINDOWS * (SETTLE_US + RETRIES * TRIAL_US)
    trials = Trials(session, vddd, length_us * 1e-6, solver)

    # the search's first step, from the first range trial to the second, watched at the trim point without mismatch
    if at_trim_point and not mismatch:
        first = trim_search.code_of(2, trim_search.RANGE_FINE)
        kept = trim_search.window_count(trials.measure(first)) <= trim_search.WINDOW_PERIODS
        second = trim_search.code_of(3 if kept else 1, trim_search.RANGE_FINE)
        settle_us = 1e6 * trials.step_settling(second)
        print(f"step_settle_us = {settle_us:.4f}")
        print(f"step_settle_from = {first}")
        print(f"step_settle_to = {second}")
    code, _ = trim_search.search(trials.count_at)
    range_code, fine = trim_search.split(code)
    print(f"code = {code}")
    print(f"range = {range_code}")
    print(f"fine_code = {fine}")
    print(f"codes_below = {fine}")
    print(f"codes_above = {trim_search.TOP_FINE - fine}")
    print(f"position = {trim_search.position(code)}")
    # the fine step at the trimmed code, for the trim_step row at the trim point; a drift point leaves it
    # out, since its last compare's two codes need not be the step's
    if at_trim_point:
        step_code = trim_search.code_of(range_code, min(fine, trim_search.TOP_FINE - 1))
        lower = trials.measure(step_code)
        print(f"step_pct = {100 * (trials.measure(step_code + 1) / lower - 1):.4f}")
        print(f"step_code = {step_code}")
    reference = trials.measure(code)  # measured by the last compare, unless the search kept fine code 63
    print(f"rail_drift_mv = {1e3 * trials.worst_drift:.4f}")

    # final run: the whole macro at the row's point, from its own settled start
    load(session, folder, "final", "macro_dut.inc", row_supply, code)
    if mismatch:
        mismatch_draws.same_draws(draws, mismatch_draws.read_draws(session, names),
                                  "the whole macro and the trials")
        print(f"draws_checked = {len(draws)}")
    session.command("save v(clk_trim) v(xdut.vdd_int) v(ph1) v(ph2) v(xdut.p1) v(xdut.p2)")
    session.command(f"option temp = {row_temp}")
    session.command(f"option reltol = {solver['final_reltol']:g}")
    start = (ENABLE_US + FINAL_SETTLE_US) * 1e-6
    end = start + FINAL_US * 1e-6
    session.new_transient()
    session.run_to(ENABLE_US * 1e-6, STEP, end, solver["final_bound"])
    check_start(session, ENABLE_US * 1e-6)
    session.run_to(end, STEP, end, solver["final_bound"])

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
    except (SimulationError, MeasureError, mismatch_draws.DrawError, KeyError, ValueError, OSError) as error:
        print(f"clock bench failed: {error}", file=sys.stderr)
        sys.exit(1)
