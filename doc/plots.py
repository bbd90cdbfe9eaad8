#!/usr/bin/env python3
"""Datasheet plots from sign-off run folders."""

import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from measure import MeasureError, crossings, read_wrdata  # noqa: E402
from model_fit import MID_CODE, TOP_POSITION, TRIM_SUPPLY, TRIM_TEMP, model_frequency  # noqa: E402
from trim_search import FINE_CODES, RANGE_STEP, TOP_RANGE, code_at, position  # noqa: E402

CORNERS = ("typ", "slow", "fast")
COLORS = {"typ": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
DRIFT_POINTS = ((-40.0, 2.7), (-40.0, 3.6), (125.0, 2.7), (125.0, 3.6))
# 2.7 and 3.6 V land almost on one another, so their markers nest
SUPPLY_MARKERS = {2.7: {"marker": "+", "markersize": 8, "markeredgewidth": 1.3},
                  3.3: {"marker": "o", "markersize": 6},
                  3.6: {"marker": "s", "markersize": 8, "markerfacecolor": "none", "markeredgewidth": 1.2}}
TEMPERATURE_RANGE = (-40.0, 125.0)

TARGET_MHZ = 50.0
WINDOW_PCT = 4.0
TRIM_PCT = 1.0
TYP_SUPPLY = 3.3

POINT_KEYS = ("code", "temperature", "supply", "fitted", "transistor_hz", "model_hz")
SPREAD_OFF = 16

PHASE_CYCLES = 3
START_CYCLES = 3
LEAD_NS = 20.0

FIGURE_SIZE = (6.4, 4.0)
DPI = 100


class PlotError(Exception):
    """A source that can't give its plot."""


class Runs:
    """Run folders searched in order: each source comes from the first folder that has it."""

    def __init__(self, folders):
        self.folders = [Path(folder) for folder in folders]

    def find(self, *names):
        for folder in self.folders:
            for name in names:
                path = folder / "spec" / name
                if path.is_file():
                    return path
        looked = ", ".join(str(folder / "spec" / names[0]) for folder in self.folders)
        raise PlotError(f"no run folder has spec/{names[0]} (looked for {looked})")


# bench logs and decks

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


def read_text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"{path}: can't be read ({error})") from error


def read_figures(path):
    """Every 'name = value' line of a bench log, as lists of numbers by name."""
    figures = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            value = float(value)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise PlotError(f"{path}, line {number}: {line.strip()!r} is not a number")
        figures.setdefault(name, []).append(value)
    return figures


def single_figure(figures, name, path):
    values = figures.get(name, [])
    if len(values) != 1:
        raise PlotError(f"{path}: {len(values)} lines '{name} = value', expected one")
    return values[0]


def clock_point(path):
    """(code, freq_mhz) of a clock bench run."""
    figures = read_figures(path)
    code = single_figure(figures, "code", path)
    frequency = single_figure(figures, "freq_mhz", path)
    top = (TOP_RANGE + 1) * FINE_CODES - 1
    if code != int(code) or not 0 <= code <= top:
        raise PlotError(f"{path}: code = {code:g} is not a code from 0 to {top}")
    if frequency <= 0:
        raise PlotError(f"{path}: freq_mhz = {frequency:g} is not a frequency")
    return int(code), frequency


def deck_parameter(path, name):
    """The last plain number given to name on a .param line of a deck."""
    pattern = re.compile(rf"(?<![\w.]){re.escape(name)}\s*=\s*([^\s{{}}]+)(?=\s|$)", re.I)
    values = []
    for line in read_text(path).splitlines():
        if line.lower().startswith(".param"):
            values += pattern.findall(line)
    if not values:
        raise PlotError(f"{path}: no .param line gives {name} a number")
    try:
        value = float(values[-1])
    except ValueError:
        raise PlotError(f"{path}: {name} = {values[-1]} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{path}: {name} = {values[-1]} is not a number")
    return value


# model bench

def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_json(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise PlotError(f"{path}: not JSON ({error})") from error


def read_law(path, corner):
    """A corner's law, whose terms are whatever model_frequency asks for."""
    law = read_json(path)
    if not isinstance(law, dict):
        raise PlotError(f"{path}: not a law")
    garbled = [key for key, value in law.items() if key != "corner" and not is_number(value)]
    if garbled:
        raise PlotError(f"{path}: no number for {', '.join(garbled)}")
    if law.get("corner", corner) != corner:
        raise PlotError(f"{path}: the law is for corner {law['corner']}, not {corner}")
    try:
        trim_mhz = law_mhz(law, MID_CODE, TRIM_TEMP)
    except KeyError as error:
        raise PlotError(f"{path}: no {error.args[0]}") from None
    if not (law["F0_MHZ"] > 0 and law["LADDER_SLOPE"] > 0):
        raise PlotError(f"{path}: F0_MHZ or LADDER_SLOPE out of range")
    if not math.isclose(trim_mhz, law["F0_MHZ"], rel_tol=1e-9):
        raise PlotError(f"{path}: the law gives {trim_mhz:.4f} MHz at code {MID_CODE}, not its F0_MHZ")
    return law


def law_mhz(law, code, temperature, supply=TRIM_SUPPLY):
    return model_frequency(law, code, temperature, supply) / 1e6


def read_points(path):
    points = read_json(path)
    if not isinstance(points, list) or not points:
        raise PlotError(f"{path}: not a list of points")
    for index, point in enumerate(points):
        if not isinstance(point, dict) or any(key not in point for key in POINT_KEYS):
            raise PlotError(f"{path}: point {index} lacks one of {', '.join(POINT_KEYS)}")
        if not isinstance(point["fitted"], bool) or not all(is_number(point[key]) for key in POINT_KEYS[:3]):
            raise PlotError(f"{path}: point {index} is garbled")
        if not all(is_number(point[key]) and point[key] > 0 for key in ("transistor_hz", "model_hz")):
            raise PlotError(f"{path}: point {index} has no positive frequency")
    return points


def trim_condition_points(points, path):
    """The points at 25 C and 3.3 V with the spread off."""
    chosen = [point for point in points
              if math.isclose(point["temperature"], TRIM_TEMP) and math.isclose(point["supply"], TRIM_SUPPLY)
              and point.get("spread", SPREAD_OFF) == SPREAD_OFF]
    if not chosen:
        raise PlotError(f"{path}: no point at {TRIM_TEMP:g} C and {TRIM_SUPPLY:g} V")
    return chosen


# waveforms

def read_waveform(path, columns):
    try:
        return read_wrdata(path, columns)
    except MeasureError as error:
        raise PlotError(str(error)) from error


def phase_gaps(time, phase1, phase2, level):
    """(start, end) of every non-overlap gap: one phase falls through level, the other then rises through it."""
    gaps = []
    for falling, rising in ((phase1, phase2), (phase2, phase1)):
        falls = crossings(time, falling, level, -1)
        rises = crossings(time, rising, level, 1)
        for edge in falls:
            later = rises[rises > edge]
            if later.size:
                gaps.append((float(edge), float(later[0])))
    if not gaps:
        raise PlotError("no phase rises after the other falls")
    return sorted(gaps)


def phase_window(time, phase1, level, cycles=PHASE_CYCLES):
    """(start, end) of `cycles` whole ph1 cycles just before the record's last one, with a margin on each side."""
    rises = crossings(time, phase1, level, 1)
    if rises.size < cycles + 2:
        raise PlotError(f"{rises.size} ph1 rising edges, need {cycles + 2}")
    first, last = rises[-cycles - 2], rises[-2]
    margin = 0.15 * (last - first) / cycles
    return float(first - margin), float(last + margin)


def start_window(time, phase1, level, enable, cycles=START_CYCLES):
    """(start, end, first edge): from LEAD_NS before en to `cycles` periods after the first whole ph1 pulse."""
    rises = crossings(time, phase1, level, 1)
    falls = crossings(time, phase1, level, -1)
    rises = rises[rises > enable]
    whole = [edge for edge in rises if np.any(falls > edge)]
    if len(whole) < 3:
        raise PlotError(f"{len(whole)} whole ph1 pulses after en, need 3")
    first = whole[0]
    first_fall = falls[falls > first][0]
    period = float(np.median(np.diff(rises)))
    end = first_fall + (cycles + 0.5) * period
    if end > time[-1]:
        raise PlotError(f"the record ends at {time[-1] * 1e9:.1f} ns, before {cycles} cycles after the first ph1 pulse")
    return enable - LEAD_NS * 1e-9, float(end), float(first)


# plots

def new_figure():
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    axes.grid(True, color="0.9", linewidth=0.6)
    axes.set_axisbelow(True)
    return figure, axes


def mark_window(axes):
    """Shade the specification's window and the trim band; returns their legend patches."""
    low, high = TARGET_MHZ * (1 - WINDOW_PCT / 100), TARGET_MHZ * (1 + WINDOW_PCT / 100)
    trim_low, trim_high = TARGET_MHZ * (1 - TRIM_PCT / 100), TARGET_MHZ * (1 + TRIM_PCT / 100)
    axes.axhspan(low, high, color="0.94", zorder=0)
    axes.axhspan(trim_low, trim_high, color="0.84", zorder=0)
    for value in (low, high):
        axes.axhline(value, color="0.4", linestyle="--", linewidth=0.8)
    return [Patch(facecolor="0.94", edgecolor="0.4", linestyle="--", label=f"\u00b1{WINDOW_PCT:g}% window"),
            Patch(facecolor="0.84", label=f"\u00b1{TRIM_PCT:g}% trim band")]


def freq_vs_temperature(runs):
    sources, corners = [], {}
    for corner in CORNERS:
        law_path = runs.find(f"model/{corner}/law.json")
        law = read_law(law_path, corner)
        trim_path = runs.find(*clock_names(corner, TRIM_TEMP, TRIM_SUPPLY))
        code, trim_mhz = clock_point(trim_path)
        points = [(TRIM_TEMP, TRIM_SUPPLY, trim_mhz)]
        sources += [law_path, trim_path]
        for temperature, supply in DRIFT_POINTS:
            path = runs.find(*clock_names(corner, temperature, supply))
            drift_code, frequency = clock_point(path)
            if drift_code != code:
                raise PlotError(f"{path}: code {drift_code}, but the trim point {trim_path} has code {code}")
            points.append((temperature, supply, frequency))
            sources.append(path)
        corners[corner] = (law, code, points)

    figure, axes = new_figure()
    bands = mark_window(axes)
    temperatures = np.linspace(*TEMPERATURE_RANGE, 166)
    for corner, (law, code, points) in corners.items():
        color = COLORS[corner]
        curve = [law_mhz(law, code, temperature) for temperature in temperatures]
        label = f"{corner}, range {code // FINE_CODES}, code {code % FINE_CODES}"
        axes.plot(temperatures, curve, color=color, linewidth=1.5, label=label)
        for temperature, supply, frequency in points:
            axes.plot(temperature, frequency, color=color, **SUPPLY_MARKERS[supply])
    supplies = [Line2D([], [], linestyle="none", color="0.3", label=f"{supply:g} V", **style)
                for supply, style in sorted(SUPPLY_MARKERS.items())]
    handles = axes.get_legend_handles_labels()[0] + supplies + bands
    axes.legend(handles=handles, loc="lower center", ncol=3, fontsize=8, framealpha=0.95)
    axes.set_xlim(TEMPERATURE_RANGE[0] - 5, TEMPERATURE_RANGE[1] + 5)
    axes.set_ylim(46.2, 52.6)
    axes.set_xlabel("Temperature (\u00b0C)")
    axes.set_ylabel("Frequency (MHz)")
    return figure, sources


def clock_names(corner, temperature, supply):
    """A clock run folder's command.log, under either spelling of the temperature."""
    return [f"clock/{corner}_temp_{temperature:g}_vdd_{supply:g}/command.log",
            f"clock/{corner}_temp_{temperature:.1f}_vdd_{supply:g}/command.log"]


def freq_vs_code(runs):
    sources, corners = [], {}
    for corner in CORNERS:
        law_path = runs.find(f"model/{corner}/law.json")
        points_path = runs.find(f"model/{corner}/points.json")
        corners[corner] = (read_law(law_path, corner), trim_condition_points(read_points(points_path), points_path))
        sources += [law_path, points_path]

    figure, axes = new_figure()
    axes.axhline(TARGET_MHZ, color="0.4", linestyle="--", linewidth=0.8)
    axes.text(1, TARGET_MHZ, f"{TARGET_MHZ:g} MHz", va="bottom", fontsize=8, color="0.3")
    places = np.arange(0, TOP_POSITION + 1)
    for corner, (law, points) in corners.items():
        color = COLORS[corner]
        axes.plot(places, [law_mhz(law, code_at(place), TRIM_TEMP) for place in places], color=color, linewidth=1.5,
                  label=corner)
        for point in points:
            axes.plot(position(point["code"]), point["transistor_hz"] / 1e6, "o" if point["fitted"] else "D", color=color,
                      markersize=5, markerfacecolor=color if point["fitted"] else "none", markeredgewidth=1.2)
    kinds = [Line2D([], [], color="0.3", linewidth=1.5, label="model law"),
             Line2D([], [], linestyle="none", marker="o", color="0.3", label="transistors, fitted"),
             Line2D([], [], linestyle="none", marker="D", color="0.3", markerfacecolor="none",
                    label="transistors, compared")]
    axes.legend(handles=axes.get_legend_handles_labels()[0] + kinds, loc="upper left", ncol=2, fontsize=8)
    axes.set_xlim(-4, TOP_POSITION + 4)
    axes.set_xticks(list(range(0, TOP_POSITION, RANGE_STEP)) + [TOP_POSITION])
    axes.set_xlabel(f"Ladder position, {RANGE_STEP} x range + fine code ({TRIM_TEMP:g} \u00b0C, {TRIM_SUPPLY:g} V)")
    axes.set_ylabel("Frequency (MHz)")
    return figure, sources


def phases(runs):
    path = runs.find("macro/typ/macro.dat")
    time, (phase1, phase2) = read_waveform(path, 2)
    level = TYP_SUPPLY / 2
    try:
        start, end = phase_window(time, phase1, level)
        gaps = [(left, right) for left, right in phase_gaps(time, phase1, phase2, level)
                if left >= start and right <= end]
    except (MeasureError, PlotError) as error:
        raise PlotError(f"{path}: {error}") from error

    inside = (time >= start) & (time <= end)
    shown = (time[inside] - start) * 1e9
    figure, axes = new_figure()
    axes.plot(shown, phase1[inside], color="tab:blue", linewidth=1.3, label="ph1")
    axes.plot(shown, phase2[inside], color="tab:orange", linewidth=1.3, label="ph2")
    axes.axhline(level, color="0.5", linestyle=":", linewidth=0.8)
    for left, right in gaps:
        left_ns, right_ns = (left - start) * 1e9, (right - start) * 1e9
        axes.axvspan(left_ns, right_ns, color="0.75", zorder=0)
        axes.text((left_ns + right_ns) / 2, TYP_SUPPLY + 0.12, f"{right_ns - left_ns:.2f}", ha="center",
                  va="bottom", fontsize=8)
    axes.text(0.5, level + 0.05, "vdd/2", fontsize=7, color="0.4", va="bottom")
    axes.set_xlim(0, (end - start) * 1e9)
    axes.set_ylim(-0.2, TYP_SUPPLY + 0.9)
    axes.set_xlabel("Time (ns)")
    axes.set_ylabel("Voltage (V)")
    axes.legend(handles=axes.get_legend_handles_labels()[0]
                + [plt.Rectangle((0, 0), 1, 1, color="0.75", label="gap (ns)")],
                loc="upper right", ncol=3, fontsize=8, framealpha=0.9)
    return figure, [path]


def enable_start(runs):
    deck = runs.find("enable/typ/run.sp")
    path = runs.find("enable/typ/enable.dat")
    enable = deck_parameter(deck, "t_en_us") * 1e-6
    time, (phase1,) = read_waveform(path, 1)
    level = TYP_SUPPLY / 2
    try:
        if not time[0] <= enable - LEAD_NS * 1e-9:
            raise PlotError(f"the record starts after {LEAD_NS:g} ns before en at {enable * 1e6:g} us")
        start, end, first = start_window(time, phase1, level, enable)
    except (MeasureError, PlotError) as error:
        raise PlotError(f"{path}: {error}") from error

    inside = (time >= start) & (time <= end)
    figure, axes = new_figure()
    axes.plot((time[inside] - enable) * 1e9, phase1[inside], color="tab:blue", linewidth=1.3, label="ph1")
    axes.axvline(0, color="0.2", linestyle="--", linewidth=1.0)
    axes.text(1, TYP_SUPPLY + 0.35, "en rises", fontsize=8)
    first_ns = (first - enable) * 1e9
    axes.annotate("", xy=(first_ns, level), xytext=(0, level),
                  arrowprops={"arrowstyle": "<->", "color": "0.3", "linewidth": 0.8})
    axes.text(first_ns / 2, level + 0.08, f"{first_ns:.1f} ns", ha="center", va="bottom", fontsize=8)
    axes.axhline(level, color="0.5", linestyle=":", linewidth=0.8)
    axes.set_xlim((start - enable) * 1e9, (end - enable) * 1e9)
    axes.set_ylim(-0.2, TYP_SUPPLY + 0.7)
    axes.set_xlabel("Time from en (ns)")
    axes.set_ylabel("ph1 (V)")
    return figure, [deck, path]


PLOTS = {
    "freq_vs_temperature.png": freq_vs_temperature,
    "freq_vs_code.png": freq_vs_code,
    "phases.png": phases,
    "enable_start.png": enable_start,
}


def save(figure, path):
    # written beside and renamed, to avoid leaving a partial PNG behind
    partial = path.with_name(path.name + ".partial")
    figure.tight_layout()
    figure.savefig(partial, format="png", dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    os.replace(partial, path)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from sign-off run folders.")
    parser.add_argument("--run", action="append", required=True, help="a signoff run folder; the first that has a source wins")
    parser.add_argument("--out", required=True, help="folder for the PNGs")
    options = parser.parse_args(arguments)

    plt.style.use("default")
    plt.rcParams.update({"font.size": 9, "axes.titlesize": 9})
    runs = Runs(options.run)
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    failed = 0
    for name, make in PLOTS.items():
        try:
            figure, sources = make(runs)
        except PlotError as error:
            print(f"plots: {name} not written: {error}", file=sys.stderr)
            failed += 1
            continue
        save(figure, out / name)
        print(f"{out / name}: {', '.join(str(source) for source in sources)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
