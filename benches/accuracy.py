#!/usr/bin/env python3
"""Figures of the sign-off's solver settings beside the same runs under converged settings.

usage: accuracy.py SIGNOFF_RUNS CONVERGED_RUNS   (each the spec/ folder that signoff sim leaves)
"""

import json
import re
import sys
from pathlib import Path

FIGURES = {
    "macro": ("freq_mhz", "idd_ua", "duty_pct", "high_diff_ns", "gap_ns"),
    "enable": ("final_mhz", "settle_us"),
    "pushing": ("freq_mhz", "pct_per_v"),
    "clock": ("code", "freq_mhz", "freq_err_pct", "drift_pct", "trial_offset_pct", "duty_pct", "high_diff_ns", "gap_ns"),
    "power_up": ("run_cycles", "vint_peak_v", "idle_pct", "overlap_ns"),
    "model": ("f0_mhz", "gap_ns"),
}
LINE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


class AccuracyError(ValueError):
    pass


def printed(folder):
    """{name: [values]} of every 'name = number' line a run printed, in order."""
    logs = [folder / name for name in ("run.log", "post.log", "command.log") if (folder / name).is_file()]
    if not logs:
        raise AccuracyError(f"{folder} holds no run.log, post.log or command.log")
    values = {}
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = LINE.match(line.strip())
            if match:
                values.setdefault(match.group(1), []).append(float(match.group(2)))
    return values


def difference(name, ours, converged):
    """Relative difference in percent for a frequency or current, else the plain difference."""
    if name.endswith(("_mhz", "_ua")):
        if converged == 0:
            raise AccuracyError(f"{name} is zero in the converged run")
        return 100 * (ours / converged - 1), "%"
    return ours - converged, ""


def model_points(folder):
    """{point name: transistor frequency in MHz} from the model bench's points.json, where there is one."""
    path = folder / "points.json"
    if not path.is_file():
        return {}
    points = {}
    for point in json.loads(path.read_text()):
        name = f"point_{point['code']}_{point['temperature']:g}C_{point['supply']:g}V_mhz"
        points[name] = [point["transistor_hz"] / 1e6]
    return points


def compare(ours_root, converged_root):
    """Rows (bench, point, figure, ours, converged, difference, unit) for every run in both roots."""
    rows = []
    for bench, names in FIGURES.items():
        for folder in sorted((ours_root / bench).glob("*")) if (ours_root / bench).is_dir() else []:
            other = converged_root / bench / folder.name
            if not other.is_dir():
                continue
            ours, theirs = printed(folder), printed(other)
            if not any(name in ours or name in theirs for name in names):
                raise AccuracyError(f"{bench} {folder.name}: neither run printed a figure")
            points, other_points = model_points(folder), model_points(other)
            if points.keys() != other_points.keys():
                raise AccuracyError(f"{bench} {folder.name}: the two runs hold different block points")
            ours, theirs = {**ours, **points}, {**theirs, **other_points}
            for name in list(names) + sorted(points):
                if name not in ours and name not in theirs:
                    continue
                if name not in ours or name not in theirs or len(ours[name]) != len(theirs[name]):
                    raise AccuracyError(f"{bench} {folder.name}: {name} is not printed alike in both runs")
                for mine, converged in zip(ours[name], theirs[name]):
                    rows.append((bench, folder.name, name, mine, converged, *difference(name, mine, converged)))
    if not rows:
        raise AccuracyError("no run is in both folders")
    return rows


def main(ours, converged):
    for bench, point, name, mine, theirs, diff, unit in compare(Path(ours), Path(converged)):
        print(f"{bench:9s} {point:34s} {name:17s} {mine:12.6g} {theirs:12.6g} {diff:+10.4f}{unit}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    try:
        main(*sys.argv[1:])
    except (AccuracyError, OSError, ValueError) as error:
        sys.exit(f"accuracy: {error}")
