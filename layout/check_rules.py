#!/usr/bin/env python3
"""Our own measure of two SG13G2 layout rules, LU.b and the wide-metal spacing rules."""

import argparse
import math
import sys

import klayout.db as db

# GDS layers, named as in the kit's KLayout layer table
LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "nSD.block": (7, 21),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "IND": (27, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# LU.b, SG13G2 layout rules section 7.2 (Latch-up Guidelines)
LU_B_LIMIT = 20.0

# M1.e and M1.f (section 5.16), Mn.e and Mn.f (5.17), TM2.bR (5.25),
# as (rule, layer, wider than, run more than, min space) in um
SPACING_RULES = [("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for number in range(2, 6):
    SPACING_RULES += [
        (f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
        (f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6),
    ]
SPACING_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))
METAL_LAYERS = list(dict.fromkeys(name for _, name, *_ in SPACING_RULES))

GDS_HEADER = b"\x00\x06\x00\x02"
CIRCLE_POINTS = 256


class RuleError(Exception):
    pass


def read_top(path, top_name):
    try:
        with open(path, "rb") as stream:
            header = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise RuleError(f"can't open {path}: {error.strerror}")
    if header != GDS_HEADER:
        raise RuleError(f"{path} is not a GDS file (no HEADER record at the start)")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"can't read {path}: {error}")

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise RuleError(f"{path} has no cell named {top_name}")
        return layout, top
    tops = layout.top_cells()
    if not tops:
        raise RuleError(f"{path} contains no cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops[:4]) + (", ..." if len(tops) > 4 else "")
        raise RuleError(f"{path} has several top cells ({names}), name one with --top")
    return layout, tops[0]


def flat_region(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def farthest_distance(targets, sources):
    """Largest distance (dbu) from any point of targets to the nearest source, by bisection."""
    if sources.is_empty():
        return math.inf
    box = targets.bbox() + sources.bbox()
    low, high = 0, 2 * math.ceil(math.hypot(box.width(), box.height())) + 2

    # The circle's vertices lie on the radius and its edges inside it, so the
    # grown sources cover a little less than the true disc. The distance comes
    # out high by at most 0.01%, and low by no more than the 1 nm grid.
    while high - low > 1:
        middle = (low + high) // 2
        circle = db.Polygon.ellipse(db.Box(-middle, -middle, middle, middle), CIRCLE_POINTS)
        grown = sources.minkowski_sum(circle)
        if (targets - grown).is_empty():
            high = middle
        else:
            low = middle
    return high


def lu_b(layout, top):
    """Farthest distance in um from N+ Activ in PWell to a pSD-PWell tie."""
    activ = flat_region(layout, top, "Activ")
    psd = flat_region(layout, top, "pSD")

    # PWell is everywhere outside NWell and PWell:block, as in the kit's deck. The
    # deck also cuts PWell 1 nm wide along the DigiSub edge, which we leave out
    # because it moves no distance by more than 1 nm.
    extent = db.Region(top.bbox())
    pwell = extent - flat_region(layout, top, "NWell") - flat_region(layout, top, "PWell.block")
    nplus = (activ - psd - flat_region(layout, top, "nSD.block")) & pwell
    ties = activ & psd & pwell
    if nplus.is_empty():
        raise RuleError("LU.b: the layout has no N+ Activ in PWell, so there is nothing to measure")

    # The kit's deck flags an N+ shape only when all of it lies beyond 20 um of a
    # tie. The rule's text says any portion, so we measure the farthest point.
    return farthest_distance(nplus, ties) * layout.dbu


def wide_spacing(metal, wide_source, width, run, space, dbu):
    """Number of spaces under the limit beside lines wider than width."""
    half = round(width / 2 / dbu)
    wide = wide_source.sized(-half).sized(half)
    limit = round(space / dbu)
    more_than_run = round(run / dbu) + 1

    # The kit's check of the metal against its wide part flags a narrow line
    # beside a wide one. In KLayout 0.30 it misses two wide lines side by side,
    # because each line's own edge shields it, so we check the space between
    # the wide parts as well.
    beside = metal.separation_check(wide, limit, False, db.Region.Euclidian, None, more_than_run, None)
    between = wide.space_check(limit, False, db.Region.Euclidian, None, more_than_run, None)
    return beside.count() + between.count()


def measure(layout, top):
    figures = {"LU.b": lu_b(layout, top)}
    failed = [] if figures["LU.b"] <= LU_B_LIMIT else ["LU.b"]

    metals = {name: flat_region(layout, top, name) for name in METAL_LAYERS}
    absent = [name for name, metal in metals.items() if metal.is_empty()]
    if len(absent) == len(metals):
        raise RuleError("wide-metal spacing: the layout has no Metal1 to Metal5 or TopMetal2")

    # TM2.bR does not count TopMetal2 inside IND as wide, following the kit.
    # The kit holds it as a recommended rule, and we hold it as a hard one.
    inductor = flat_region(layout, top, "IND")
    for rule, name, width, run, space in SPACING_RULES:
        if name in absent:
            continue
        metal = metals[name]
        wide_source = metal - inductor if name == "TopMetal2" else metal
        figures[rule] = wide_spacing(metal, wide_source, width, run, space, layout.dbu)
        if figures[rule]:
            failed.append(rule)
    return figures, absent, failed


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Measure LU.b and the wide-metal spacing rules of SG13G2 on a GDS file.",
        epilog="LU.b is the farthest distance in um from N+ outside a well to a substrate tie. "
        "Each spacing rule gives its number of violations. Exit status 0 means every rule holds, "
        "1 a rule is broken and 2 the check could not run.",
    )
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("--top", help="cell to check (default: the only top cell)")
    arguments = parser.parse_args(argv)

    try:
        layout, top = read_top(arguments.gds, arguments.top)
        figures, absent, failed = measure(layout, top)
    except RuleError as error:
        print(f"check_rules: {error}", file=sys.stderr)
        return 2

    if math.isinf(figures["LU.b"]):
        print("check_rules: LU.b: the layout has no pSD tie in PWell", file=sys.stderr)
    print(f"LU.b = {figures.pop('LU.b'):.3f}")
    for rule, count in figures.items():
        print(f"{rule} = {count}")
    if absent:
        print(f"not drawn, so not checked: {', '.join(absent)}")
    print(f"RULES FAIL: {', '.join(failed)}" if failed else "RULES PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
