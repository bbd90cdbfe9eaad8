#!/usr/bin/env python3
"""Test layouts for layout/check_rules.py, drawn at test time. `rule_layouts.py FOLDER` writes them all."""

import sys
from pathlib import Path

import klayout.db as db

# Typed here again rather than imported from the script, so that a wrong
# layer number there shows up as a failed case.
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


def box(cell, name, left, bottom, right, top):
    layout = cell.layout()
    cell.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(left, bottom, right, top))


# drawing blocks, in um


def tied_nplus(cell, reach, x=0.0, y=0.0):
    """A 1 um tie and a 1 um N+ square whose far edge is reach from the tie."""
    box(cell, "Activ", x, y, x + 1, y + 1)
    box(cell, "pSD", x, y, x + 1, y + 1)
    box(cell, "Activ", x + reach, y, x + reach + 1, y + 1)


def lone_metal1(cell):
    box(cell, "Metal1", -100, 0, -99.8, 5)


def base(cell):
    """LU.b at 3 um and one Metal1 line, so that both rules have something to measure."""
    tied_nplus(cell, 3.0, x=-110)
    lone_metal1(cell)


def parallel_lines(cell, name, first_width, second_width, space, run, x=0.0):
    """Two vertical lines side by side, each longer than run, offset so that they face over run."""
    length = run + 4
    box(cell, name, x, 0, x + first_width, length)
    left = x + first_width + space
    box(cell, name, left, length - run, left + second_width, 2 * length - run)


# cases


def lu_b_case(reach):
    def draw(cell):
        tied_nplus(cell, reach)
        lone_metal1(cell)
    return draw


def lu_b_diagonal(dx, dy):
    """N+ square up and to the right of the tie, its far corner dx, dy from the tie's corner."""
    def draw(cell):
        box(cell, "Activ", 0, 0, 1, 1)
        box(cell, "pSD", 0, 0, 1, 1)
        box(cell, "Activ", dx, dy, dx + 1, dy + 1)
        lone_metal1(cell)
    return draw


def lu_b_long_strip(cell):
    """N+ strip starting 1 um from the tie and reaching 26 um."""
    box(cell, "Activ", 0, 0, 1, 1)
    box(cell, "pSD", 0, 0, 1, 1)
    box(cell, "Activ", 2, 0, 27, 1)
    lone_metal1(cell)


def lu_b_covered(cover):
    """N+ 30 um from the nearest tie, but inside NWell or PWell:block."""
    def draw(cell):
        base(cell)
        tied_nplus(cell, 30.0)
        box(cell, cover, 29, -1, 32, 2)
    return draw


def lu_b_tie_in_nwell(cell):
    tied_nplus(cell, 3.0)
    box(cell, "NWell", -1, -1, 2, 2)
    lone_metal1(cell)


def lu_b_two(first, second):
    def draw(cell):
        tied_nplus(cell, first)
        tied_nplus(cell, second, y=50)
        lone_metal1(cell)
    return draw


def spacing_case(name, first_width, second_width, space, run, cover=None):
    def draw(cell):
        base(cell)
        parallel_lines(cell, name, first_width, second_width, space, run)
        if cover:
            box(cell, cover, -1, -1, first_width + space + second_width + 1, 2 * run + 9)
    return draw


def pair_in_child(cell):
    """M1.e pair at 0.21 um in a child cell, placed twice."""
    layout = cell.layout()
    child = layout.create_cell("pair")
    parallel_lines(child, "Metal1", 0.5, 0.2, 0.21, 1.5)
    base(cell)
    for x in (0, 20):
        cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, 0))))


def pair_across_cells(cell):
    """Wide line and narrow line in two cells, 0.21 um apart only once placed."""
    layout = cell.layout()
    wide = layout.create_cell("wide_line")
    narrow = layout.create_cell("narrow_line")
    box(wide, "Metal1", 0, 0, 0.5, 5)
    box(narrow, "Metal1", 0, 0, 0.2, 5)
    base(cell)
    cell.insert(db.DCellInstArray(wide.cell_index(), db.DTrans(db.DVector(0, 0))))
    cell.insert(db.DCellInstArray(narrow.cell_index(), db.DTrans(db.DVector(0.71, 0))))


def two_tops(cell):
    base(cell)
    base(cell.layout().create_cell("spare"))


def no_metal(cell):
    tied_nplus(cell, 3.0)


def no_nplus(cell):
    box(cell, "Activ", 0, 0, 1, 1)
    box(cell, "pSD", 0, 0, 1, 1)
    lone_metal1(cell)


def nplus_only_in_nwell(cell):
    box(cell, "Activ", 0, 0, 1, 1)
    box(cell, "NWell", -1, -1, 2, 2)
    lone_metal1(cell)


CASES = {
    "lu_b_19.9": lu_b_case(19.9),
    "lu_b_20.1": lu_b_case(20.1),
    # 0.995 and 1.005 times the 12, 16, 20 triangle
    "lu_b_diagonal_19.9": lu_b_diagonal(11.94, 15.92),
    "lu_b_diagonal_20.1": lu_b_diagonal(12.06, 16.08),
    "lu_b_long_strip": lu_b_long_strip,
    "lu_b_nplus_in_nwell": lu_b_covered("NWell"),
    "lu_b_nplus_under_pwell_block": lu_b_covered("PWell.block"),
    "lu_b_tie_in_nwell": lu_b_tie_in_nwell,
    "lu_b_near_then_far": lu_b_two(5.0, 15.0),
    "lu_b_far_then_near": lu_b_two(15.0, 5.0),
    "m1_space_0.22": spacing_case("Metal1", 0.5, 0.2, 0.22, 1.5),
    "m1_space_0.21": spacing_case("Metal1", 0.5, 0.2, 0.21, 1.5),
    "m1_width_0.30": spacing_case("Metal1", 0.30, 0.2, 0.2, 1.5),
    "m1_width_0.31": spacing_case("Metal1", 0.31, 0.2, 0.2, 1.5),
    "m1_run_1.00": spacing_case("Metal1", 0.5, 0.2, 0.2, 1.0),
    "m1_run_1.05": spacing_case("Metal1", 0.5, 0.2, 0.2, 1.05),
    "m1_narrow_left_0.21": spacing_case("Metal1", 0.2, 0.5, 0.21, 1.5),
    "m1_both_wide_0.21": spacing_case("Metal1", 0.5, 0.5, 0.21, 1.5),
    "m1_pair_in_child": pair_in_child,
    "m1_pair_across_cells": pair_across_cells,
    "m2_width_0.39": spacing_case("Metal2", 0.39, 0.2, 0.23, 1.5),
    "m2_width_0.40": spacing_case("Metal2", 0.40, 0.2, 0.23, 1.5),
    "m1_ten_space_0.60": spacing_case("Metal1", 12, 0.2, 0.6, 15),
    "m1_ten_space_0.59": spacing_case("Metal1", 12, 0.2, 0.59, 15),
    "m1_ten_width_10.0": spacing_case("Metal1", 10, 0.2, 0.59, 15),
    "m1_ten_run_10.0": spacing_case("Metal1", 12, 0.2, 0.59, 10),
    "m1_ten_both_wide_0.59": spacing_case("Metal1", 12, 12, 0.59, 15),
    "m4_ten_space_0.60": spacing_case("Metal4", 12, 0.2, 0.6, 15),
    "m4_ten_space_0.59": spacing_case("Metal4", 12, 0.2, 0.59, 15),
    "tm2_space_5.0": spacing_case("TopMetal2", 6, 3, 5.0, 60),
    "tm2_space_4.9": spacing_case("TopMetal2", 6, 3, 4.9, 60),
    "tm2_width_5.0": spacing_case("TopMetal2", 5, 3, 4.9, 60),
    "tm2_run_50": spacing_case("TopMetal2", 6, 3, 4.9, 50),
    "tm2_in_ind_4.9": spacing_case("TopMetal2", 6, 3, 4.9, 60, cover="IND"),
    "two_tops": two_tops,
    "no_metal": no_metal,
    "no_nplus": no_nplus,
    "nplus_only_in_nwell": nplus_only_in_nwell,
}
for number in range(2, 6):
    CASES[f"m{number}_space_0.24"] = spacing_case(f"Metal{number}", 0.5, 0.2, 0.24, 1.5)
    CASES[f"m{number}_space_0.23"] = spacing_case(f"Metal{number}", 0.5, 0.2, 0.23, 1.5)


def write_case(name, folder, suffix=".gds"):
    layout = db.Layout()
    layout.dbu = 0.001
    CASES[name](layout.create_cell("top"))
    path = Path(folder) / f"{name}{suffix}"
    layout.write(str(path))
    return path


if __name__ == "__main__":
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for name in CASES:
        print(write_case(name, folder))
