#!/usr/bin/env python3
"""Ladder bench: trim_dac's output current on 10 uA into the parked ring.

usage: ladder.py          both ends and the middle carry of every range's fine ladder (the sign-off's)
       ladder.py every    every one of the 256 codes
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from ngspice_session import Session, SimulationError  # noqa: E402
import trim_search  # noqa: E402

DECK = """* ladder
.include {header}
.include {netlist}
.temp {temp}

* 1.2 V rail; 10 uA from a high-impedance source, as bias_gen's cascoded copy
vinternal vdd_int 0 1.2
vsupply vdd 0 {vdd}
ibias vdd iin_source 10u
rbias iin_source 0 100meg
vsense_in iin_source iin 0

* code bits at vddd through the logic's output resistance
{codes}
xdac vdd_int 0 iin code0 code1 code2 code3 code4 code5 range0 range1 dac_out trim_dac
vsense_out dac_out pbias 0
* spread code 16
xspread vdd_int 0 pbias 0 0 0 0 vdd_int spread_dac
xring vdd_int 0 pbias nbias 0 clk clk_trim ring
ctrim clk_trim 0 10f
.end
"""

BITS = [f"code{bit}" for bit in range(6)] + ["range0", "range1"]
RANGES = range(trim_search.TOP_RANGE + 1)

# The steps are smallest where both sides of the array hold as many units and largest at the
# ladder's ends, and a carry into a unary group swaps the most units (31 to 32 swaps 15), so these
# steps bound the rest.
FINE_STEPS = (0, 31, trim_search.TOP_FINE - 1)


def chosen_codes(every):
    if every:
        return [trim_search.code_of(range_code, fine) for range_code in RANGES for fine in range(trim_search.FINE_CODES)]
    return [trim_search.code_of(range_code, fine + next_code) for range_code in RANGES for fine in FINE_STEPS
            for next_code in (0, 1)]


def ladder_currents(session, vddd, codes):
    """Output current at each 8-bit code, by (range, fine code)."""
    currents = {}
    for code in codes:
        for bit, name in enumerate(BITS):
            session.command(f"alter v{name} dc = {vddd if code >> bit & 1 else 0.0}")
        session.command("op")
        current = -float(session.vector("vsense_out#branch")[0])
        if not current > 0:
            raise SimulationError(f"no output current at code {code}: {current}")
        currents[trim_search.split(code)] = current
    return currents


def figures(currents):
    """Each range's half span about the midpoint of its ends, every fine step measured (by range and
    the fine code it starts from) and each range step at fine code 0, all in percent of current, and
    each overlap of adjacent ranges."""
    spans, steps = [], {}
    for range_code in RANGES:
        low, high = currents[(range_code, 0)], currents[(range_code, trim_search.TOP_FINE)]
        spans.append(100 * (high - low) / (high + low))
        steps[range_code] = {fine: 100 * (currents[(range_code, fine + 1)] / currents[(range_code, fine)] - 1)
                             for fine in range(trim_search.TOP_FINE) if (range_code, fine + 1) in currents
                             and (range_code, fine) in currents}
    range_steps = [100 * (currents[(range_code + 1, 0)] / currents[(range_code, 0)] - 1)
                   for range_code in RANGES if range_code < trim_search.TOP_RANGE]
    # how far a range's top reaches over the next range's bottom, as a ratio of currents
    overlaps = [currents[(range_code, trim_search.TOP_FINE)] / currents[(range_code + 1, 0)]
                for range_code in RANGES if range_code < trim_search.TOP_RANGE]
    return spans, steps, range_steps, overlaps


def main(arguments):
    if arguments not in ([], ["every"]):
        raise ValueError(__doc__)
    folder = Path(os.environ["SIGNOFF_DIR"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    codes = "\n".join(f"v{name} {name}_drive 0 0\nr{name} {name}_drive {name} 1k" for name in BITS)
    deck = folder / "ladder.sp"
    deck.write_text(DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                                temp=os.environ["SIGNOFF_TEMP"], vdd=os.environ["SIGNOFF_VDD"], codes=codes))
    session = Session(folder / "ngspice.log")
    session.command(f"source {deck}")
    # Newton from zero never converges on this netlist, so every operating point goes straight to gmin stepping.
    session.command("option noopiter")
    currents = ladder_currents(session, vddd, chosen_codes(arguments == ["every"]))
    spans, steps, range_steps, overlaps = figures(currents)

    reset = currents[trim_search.split(trim_search.RESET_CODE)]
    print(f"reset_ratio = {reset / 10e-6:.4f}")
    print(f"total_span = {currents[(trim_search.TOP_RANGE, trim_search.TOP_FINE)] / currents[(0, 0)]:.4f}")
    every_step = [step for of_range in steps.values() for step in of_range.values()]
    print(f"steps_measured = {len(every_step)}")
    for range_code, span in enumerate(spans):
        smallest = min(steps[range_code], key=steps[range_code].get)
        largest = max(steps[range_code], key=steps[range_code].get)
        print(f"range {range_code}: {1e6 * currents[(range_code, 0)]:.3f} to "
              f"{1e6 * currents[(range_code, trim_search.TOP_FINE)]:.3f} uA, half span {span:.3f}%, "
              f"steps {steps[range_code][smallest]:.3f}% (fine {smallest} to {smallest + 1}) to "
              f"{steps[range_code][largest]:.3f}% (fine {largest} to {largest + 1})")
    print(f"span_pct = {min(spans):.3f}")
    print(f"step_pct = {min(every_step):.4f}")
    print(f"step_pct = {max(every_step):.4f}")
    print(f"range_step_pct = {min(range_steps):.3f}")
    print(f"range_step_pct = {max(range_steps):.3f}")
    for range_code, overlap in enumerate(overlaps):
        print(f"overlap of ranges {range_code} and {range_code + 1}: x{overlap:.4f}")
    print(f"overlap_ratio = {min(overlaps):.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (SimulationError, KeyError, ValueError, OSError) as error:
        print(f"ladder bench failed: {error}", file=sys.stderr)
        sys.exit(1)
