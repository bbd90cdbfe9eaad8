#!/usr/bin/env python3
"""Ring alone: the extracted ring on 10 uA and a 1.2 V rail, and the wiring capacitance of its stage nodes."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

STAGE_NODES = [f"s{stage}" for stage in range(5)]

# Ten clock periods to settle after en, then twenty measured.
FIRST_EDGE = 10
LAST_EDGE = 30

DECK = """* ring alone
.include {header}
.include {netlist}
.temp {temp}

* rail from a source through a small resistance, with the LDO's decap
vrail rail 0 {vdd}
rrail rail vdd_int 2
cdecap vdd_int 0 10p

* 10 uA out of pbias from a high-impedance sink, as the DAC's output mirror
ibias bias 0 10u
rbias bias 0 100meg
cbias bias 0 20f
vsense pbias bias 0

* en with a real edge
ven en_source 0 pwl(0 0 100n 0 100.1n {vdd})
ren en_source en 1k

xring vdd_int 0 pbias nbias en clk clk_trim ring

* loads: the nonoverlap cell's two clk inverters, the trim logic on clk_trim
xclkp1 clk_n1 clk vdd_int vdd_int sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
xclkn1 clk_n1 clk 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xclkp2 clk_n2 clk vdd_int vdd_int sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
xclkn2 clk_n2 clk 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
cclk1 clk_n1 0 2f
cclk2 clk_n2 0 2f
ctrim clk_trim 0 10f

.option method=gear reltol=1e-4
.tran 20p 1.1u

.control
save v(clk_trim)
run
meas tran t_first when v(clk_trim)=0.6 rise={first}
meas tran t_last when v(clk_trim)=0.6 rise={last}
let freq = {cycles}/(t_last - t_first)/1e6
echo "freq_mhz = $&freq"
.endc
.end
"""

_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)


class BenchError(RuntimeError):
    pass


def spice_value(text):
    match = _VALUE.match(text.strip())
    if not match:
        raise BenchError(f"not a SPICE number: {text!r}")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * _SCALE.get(suffix, 1.0)


def node_capacitance(netlist, nodes):
    """Sum of the capacitors on each node, in farads, from an extracted SPICE netlist."""
    lines = []
    for raw in netlist.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    totals = {node: 0.0 for node in nodes}
    seen = set()
    for line in lines:
        fields = line.split()
        if not fields or not fields[0][0] in "cC":
            continue
        if len(fields) < 4:
            raise BenchError(f"capacitor with too few fields: {line!r}")
        first, second, value = fields[1], fields[2], spice_value(fields[3])
        if first == second:
            continue
        for node in (first, second):
            if node in totals:
                totals[node] += value
                seen.add(node)
    missing = [node for node in nodes if node not in seen]
    if missing:
        raise BenchError(f"no capacitor on {', '.join(missing)}")
    return totals


def spread_pct(values):
    values = list(values)
    mean = sum(values) / len(values)
    return 100.0 * (max(values) - min(values)) / mean


def run_ring(folder, header, netlist, vdd, temp):
    deck = folder / "ring_alone.sp"
    deck.write_text(DECK.format(header=header, netlist=netlist, vdd=vdd, temp=temp,
                                first=FIRST_EDGE, last=LAST_EDGE, cycles=LAST_EDGE - FIRST_EDGE))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {folder / 'ngspice.log'}")
    found = re.findall(r"^freq_mhz = (\S+)", result.stdout, re.M)
    if len(found) != 1:
        raise BenchError("ngspice printed no frequency (too few clk_trim edges?)")
    frequency = float(found[0])
    if not math.isfinite(frequency) or frequency <= 0:
        raise BenchError(f"frequency {found[0]} is not a positive number")
    return frequency


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    try:
        capacitance = node_capacitance(netlist.read_text(), STAGE_NODES)
        frequency = run_ring(folder, os.environ["SIGNOFF_HEADER"], netlist,
                             float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    except (BenchError, OSError) as error:
        print(f"ring_alone: {error}", file=sys.stderr)
        return 1

    print(f"freq_mhz = {frequency:.4f}")
    for node in STAGE_NODES:
        print(f"{node}_wiring_ff = {capacitance[node] * 1e15:.3f}")
    print(f"node_spread_pct = {spread_pct(capacitance.values()):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
