#!/usr/bin/env python3
"""Model bench: the law fitted from block runs at this corner, the model run in Icarus, and its frequency compared with transistors."""

import json
import multiprocessing
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import clock  # noqa: E402
import icarus  # noqa: E402
import model_fit  # noqa: E402
import trim_search  # noqa: E402
from measure import MeasureError, crossings, phase_figures  # noqa: E402
from ngspice_session import Session, SimulationError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# 8-bit codes by (range, fine code), at ladder positions 0 to 159
RESET = model_fit.MID_CODE
BOTTOM = trim_search.code_of(0, 0)
FAST_TRIM = trim_search.code_of(0, 20)
SLOW_TRIM = trim_search.code_of(2, 44)
UPPER = trim_search.code_of(3, 54)
TOP = trim_search.code_of(3, 63)

# the spread's fit, eight levels either side of its centre; codes 0 and 31 are compared
SPREAD_BELOW = model_fit.SPREAD_CENTRE - 8
SPREAD_ABOVE = model_fit.SPREAD_CENTRE + 8

# One transient each: (temperature, netlist, [(supply, codes)]). The first code is the deck's own, and
# the codes climb before they fall, since a large step costs the trial after it more settling. A
# (code, spread) pair sets the spread code too; any other code runs at spread code 16.
# Positions: 64, 88, 108, 150, 159, 40, 20, 0 at 25 C; 64, 88, 108, 150, 159, 48, 20, 0 at -40 and 125 C.
RUNS = {
    "t+25": (25.0, "model_dut.inc", [(3.3, [RESET, trim_search.code_of(1, 56), SLOW_TRIM, UPPER, TOP,
                                           trim_search.code_of(0, 40), FAST_TRIM, BOTTOM])]),
    "v+25": (25.0, "model_dut.inc", [(2.7, [RESET, trim_search.code_of(2, 16)]), (3.6, [RESET, FAST_TRIM]),
                                     (3.3, [(RESET, SPREAD_BELOW), (RESET, SPREAD_ABOVE), (RESET, 0), (RESET, 31)])]),
    "t-40": (-40.0, "model_dut.inc", [(3.3, [RESET, trim_search.code_of(2, 24), SLOW_TRIM, UPPER, TOP,
                                            trim_search.code_of(1, 16), FAST_TRIM, BOTTOM])]),
    "t+125": (125.0, "model_dut.inc", [(3.3, [RESET, trim_search.code_of(2, 24), SLOW_TRIM, UPPER, TOP,
                                             trim_search.code_of(1, 16), FAST_TRIM, BOTTOM])]),
    "t+85": (85.0, "model_dut.inc", [(3.0, [RESET, trim_search.code_of(1, 12), trim_search.code_of(2, 12)])]),
    "gap": (25.0, "model_gap_dut.inc", [(3.3, [RESET])]),
}

# the law's points: every other point is compared
LADDER_CODES = (BOTTOM, FAST_TRIM, RESET, SLOW_TRIM, TOP)
TEMPERATURE_CODES = (BOTTOM, FAST_TRIM, RESET, SLOW_TRIM, UPPER)
CENTRE = model_fit.SPREAD_CENTRE
FITTED = ({(code, 25.0, 3.3, CENTRE) for code in LADDER_CODES}
          | {(RESET, 25.0, 2.7, CENTRE), (RESET, 25.0, 3.6, CENTRE)}
          | {(code, temperature, 3.3, CENTRE) for code in TEMPERATURE_CODES for temperature in (-40.0, 125.0)}
          | {(RESET, 25.0, 3.3, SPREAD_BELOW), (RESET, 25.0, 3.3, SPREAD_ABOVE)})

TRIAL_US = 0.15          # three whole cycles at code 0 at slow, about 26 MHz
PERIOD_DRIFT = 1e-3      # settled windows differ by up to 0.04% first to last period here; the model is held to 2%
SUPPLY_STEPS = 6          # a supply change is ramped over six steps of 10 ns
STEP_WINDOW_US = 0.01
SUPPLY_SETTLE_US = 0.3    # the LDO and bias after a supply change, ahead of the trial's own settle check


def set_spread(trials, session, spread, vddd):
    """The spread pins at a new code; the trials measure every code again after it."""
    clock.set_spread(session, spread, vddd)
    trials.frequencies = {}


def step_supply(trials, session, deck_supply, start, stop):
    for step in range(1, SUPPLY_STEPS + 1):
        supply = start + (stop - start) * step / SUPPLY_STEPS
        session.command(f"alter vstep dc = {deck_supply - supply:.6f}")
        trials.window(STEP_WINDOW_US)
    trials.window(SUPPLY_SETTLE_US)
    trials.frequencies = {}


def run_plan(folder, name, vddd):
    """One transient through its plan; frequencies by (code, temperature, supply), and the phases on the gap run."""
    temperature, dut, plan = RUNS[name]
    session = Session(folder / f"ngspice_{name}.log")
    supply = plan[0][0]
    solver = clock.load(session, folder, f"model_{name}", dut, supply, model_fit.MID_CODE)
    session.command("save v(clk_trim) v(xdut.vdd_int) v(en)" + (" v(p1) v(p2)" if name == "gap" else ""))
    session.command(f"option temp = {temperature}")
    session.new_transient()

    windows = sum(len(codes) for _, codes in plan)
    end = (clock.ENABLE_US + clock.FIRST_SETTLE_US + len(plan) * (SUPPLY_SETTLE_US + 0.1)
           + windows * clock.RETRIES * (clock.SETTLE_US + TRIAL_US)) * 1e-6
    trials = clock.Trials(session, vddd, end, solver, TRIAL_US, PERIOD_DRIFT)
    frequencies = {}
    spread = CENTRE
    for segment_supply, codes in plan:
        if segment_supply != supply:
            step_supply(trials, session, plan[0][0], supply, segment_supply)
            supply = segment_supply
        for entry in codes:
            code, entry_spread = entry if isinstance(entry, tuple) else (entry, CENTRE)
            if entry_spread != spread:
                set_spread(trials, session, entry_spread, vddd)
                spread = entry_spread
            frequencies[(code, temperature, supply, spread)] = trials.measure(code)
    if name == "gap":
        return {"gap": frequencies, "phases": phase_block(session, trials.now - TRIAL_US * 1e-6, trials.now)}
    return {"frequencies": frequencies}


def phase_block(session, start, stop):
    """The core's gap over a trial window, and the time from en to the first p1 edge."""
    time = session.vector("time")
    inside = (time >= start) & (time <= stop)
    figures = phase_figures(time[inside], session.vector("v(p1)")[inside], session.vector("v(p2)")[inside],
                            2 * clock.CORE_LEVEL)
    enable = crossings(time, session.vector("v(en)"), float(os.environ["SIGNOFF_VDDD"]) / 2, 1)
    first = crossings(time, session.vector("v(p1)"), clock.CORE_LEVEL, 1)
    if enable.size != 1 or first.size < 1:
        raise MeasureError(f"{enable.size} en edges and {first.size} p1 edges in the run")
    first = first[first > enable[0]]
    return {"gap_ns": (figures["gap12_ns"] + figures["gap21_ns"]) / 2, "start_ns": 1e9 * (first[0] - enable[0])}


def fit(frequencies, phases):
    def f(code, temperature, supply, spread=CENTRE):
        return frequencies[(code, temperature, supply, spread)]

    slope, curve = model_fit.fit_ladder({trim_search.position(code): f(code, 25.0, 3.3) for code in LADDER_CODES})
    law = {"F0_MHZ": f(RESET, 25.0, 3.3) / 1e6, "LADDER_SLOPE": slope, "LADDER_CURVE": curve}
    for code in TEMPERATURE_CODES:
        node = trim_search.position(code)
        law[f"TC1_{node}"], law[f"TC2_{node}"] = model_fit.fit_temperature(
            f(code, -40.0, 3.3), f(code, 25.0, 3.3), f(code, 125.0, 3.3), -40.0, 125.0)
    law["SUPPLY_COEFF"] = model_fit.fit_supply({supply: f(RESET, 25.0, supply) for supply in (2.7, 3.3, 3.6)})
    law["GAP_NS"], law["START_NS"] = phases["gap_ns"], phases["start_ns"]
    law["SPREAD_STEP"] = model_fit.fit_spread(f(RESET, 25.0, 3.3, SPREAD_BELOW), f(RESET, 25.0, 3.3, SPREAD_ABOVE),
                                              SPREAD_ABOVE - CENTRE)
    return law


RESULT_LINE = re.compile(r"^(\d+) (-?[\d.]+) ([\d.]+) (\d+) ([\d.eE+-]+)$")


def read_results(path):
    results = {}
    for line in path.read_text().splitlines():
        match = RESULT_LINE.match(line)
        if not match:
            raise MeasureError(f"{path}: unreadable line {line!r}")
        code, temperature, supply, spread, value = match.groups()
        results[(int(code), float(temperature), float(supply), int(spread))] = float(value) * 1e6
    return results


def run_model(folder, law, points):
    """The SystemVerilog model in Icarus at each point; ph1 frequencies by point."""
    points_file, results_file = folder / "model_points.txt", folder / "model_results.txt"
    points_file.write_text("".join(f"{code} {temperature} {supply} {spread}\n"
                                   for code, temperature, supply, spread in points))
    output = icarus.simulate(folder, "model_points", "model_points_tb",
                             [ROOT / "benches/model_points_tb.sv", ROOT / "model/ishi_tick_model.sv"],
                             icarus.parameters("model_points_tb", law),
                             plusargs=[f"+points={points_file}", f"+results={results_file}"])
    if "model points done" not in output:
        raise SimulationError("the model run did not finish its points")
    results = read_results(results_file)
    trim_point = (model_fit.MID_CODE, model_fit.TRIM_TEMP, model_fit.TRIM_SUPPLY, CENTRE)
    if abs(results[trim_point] / (1e6 * law["F0_MHZ"]) - 1) > 1e-6:
        raise SimulationError(f"the model reads {results[trim_point] / 1e6:.6f} MHz at its trim point, "
                              f"not its F0 of {law['F0_MHZ']:.6f} MHz, so its parameters were not taken")
    return results


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    if "_mismatch" in Path(os.environ["SIGNOFF_HEADER"]).read_text():
        raise MeasureError("the model is fitted without mismatch")
    vddd = float(os.environ["SIGNOFF_VDDD"])

    # block runs, one process each
    context = multiprocessing.get_context("fork")
    with context.Pool(len(RUNS)) as pool:
        runs = dict(zip(RUNS, pool.starmap(run_plan, [(folder, name, vddd) for name in RUNS])))
    frequencies = {}
    for name, run in runs.items():
        frequencies.update(run.get("frequencies", {}))
    phases = runs["gap"]["phases"]
    gap_offset = 100 * (runs["gap"]["gap"][(RESET, 25.0, 3.3, CENTRE)] / frequencies[(RESET, 25.0, 3.3, CENTRE)] - 1)

    law = fit(frequencies, phases)
    (folder / "law.json").write_text(json.dumps({"corner": os.environ["SIGNOFF_CORNER"], **law}, indent=1))
    modelled = run_model(folder, law, sorted(frequencies))

    compared = {point: value for point, value in frequencies.items() if point not in FITTED}
    fitted = {point: value for point, value in frequencies.items() if point in FITTED}
    errors = model_fit.errors_pct(modelled, compared)
    residuals = model_fit.errors_pct(modelled, fitted)
    (folder / "points.json").write_text(json.dumps([
        {"code": code, "temperature": temperature, "supply": supply, "spread": spread,
         "fitted": (code, temperature, supply, spread) in FITTED,
         "transistor_hz": value, "model_hz": modelled[(code, temperature, supply, spread)]}
        for (code, temperature, supply, spread), value in sorted(frequencies.items())], indent=1))
    for kind, table in (("fitted", residuals), ("compared", errors)):
        for point, error in sorted(table.items()):
            code, temperature, supply, spread = point
            print(f"{kind} code {code}, spread {spread} at {temperature:.0f} C and {supply:.1f} V: transistors "
                  f"{frequencies[point] / 1e6:.4f} MHz, model {modelled[point] / 1e6:.4f} MHz, error {error:+.3f}%")

    print(f"f0_mhz = {law['F0_MHZ']:.4f}")
    print(f"ladder_slope_pct = {100 * law['LADDER_SLOPE']:.5f}")
    print(f"ladder_curve_ppm = {1e6 * law['LADDER_CURVE']:.4f}")
    for node in model_fit.TEMPERATURE_POSITIONS:
        print(f"tc1_{node}_ppm = {1e6 * law[f'TC1_{node}']:.3f}")
        print(f"tc2_{node}_ppm = {1e6 * law[f'TC2_{node}']:.5f}")
    print(f"supply_pct_per_v = {100 * law['SUPPLY_COEFF']:.4f}")
    depth = model_fit.model_frequency(law, RESET, 25.0, 3.3, 31) / model_fit.model_frequency(law, RESET, 25.0, 3.3, 0)
    print(f"spread_step_pct = {100 * law['SPREAD_STEP']:.5f}")
    print(f"spread_depth_pct = {100 * (depth - 1):.4f}")
    print(f"gap_ns = {law['GAP_NS']:.4f}")
    print(f"start_ns = {law['START_NS']:.3f}")
    print(f"gap_run_offset_pct = {gap_offset:.4f}")
    print(f"fit_residual_pct = {max(residuals.values(), key=abs):.4f}")
    print(f"err_pct = {max(errors.values()):.4f}")
    print(f"err_pct = {min(errors.values()):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, model_fit.FitError, icarus.IcarusError, KeyError, ValueError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
