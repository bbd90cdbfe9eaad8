import json
import math
import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "check_rules.py"
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import check_rules
import rule_layouts

KIT_KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"

METAL_RULES = {
    "Metal1": ["M1.e", "M1.f"],
    "Metal2": ["M2.e", "M2.f"],
    "Metal3": ["M3.e", "M3.f"],
    "Metal4": ["M4.e", "M4.f"],
    "Metal5": ["M5.e", "M5.f"],
    "TopMetal2": ["TM2.bR"],
}


def run_rules(path, *options):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(path), *options], capture_output=True, text=True, timeout=120
    )
    figures, absent = {}, None
    for line in result.stdout.splitlines():
        if line.startswith("not drawn, so not checked: "):
            absent = line.split(": ", 1)[1].split(", ")
        elif " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    verdict = result.stdout.splitlines()[-1] if result.stdout else ""
    return result, figures, absent, verdict


def expected_figures(lu_b, drawn, counts=None):
    figures = {"LU.b": pytest.approx(lu_b, abs=0.005)}
    for layer in drawn:
        figures |= {rule: 0 for rule in METAL_RULES[layer]}
    return figures | (counts or {})


# LU.b

LU_B_CASES = [
    ("lu_b_19.9", 19.9),
    ("lu_b_20.1", 20.1),
    ("lu_b_diagonal_19.9", 19.9),
    ("lu_b_diagonal_20.1", 20.1),
    ("lu_b_nplus_in_nwell", 3.0),
    ("lu_b_nplus_under_pwell_block", 3.0),
    ("lu_b_near_then_far", 15.0),
    ("lu_b_far_then_near", 15.0),
    # the kit's deck passes this strip, whose near end is 1 um from the tie
    ("lu_b_long_strip", 26.0),
]


@pytest.mark.parametrize("case, reach", LU_B_CASES)
def test_lu_b_farthest_nplus(tmp_path, case, reach):
    result, figures, absent, verdict = run_rules(rule_layouts.write_case(case, tmp_path))
    assert figures == expected_figures(reach, ["Metal1"])
    assert absent == ["Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]
    if reach <= 20.0:
        assert (result.returncode, verdict) == (0, "RULES PASS")
    else:
        assert (result.returncode, verdict) == (1, "RULES FAIL: LU.b")


def test_lu_b_tie_inside_nwell_does_not_count(tmp_path):
    result, figures, _, verdict = run_rules(rule_layouts.write_case("lu_b_tie_in_nwell", tmp_path))
    assert math.isinf(figures["LU.b"])
    assert "no pSD tie in PWell" in result.stderr
    assert (result.returncode, verdict) == (1, "RULES FAIL: LU.b")


# wide-metal spacing, as (case, layer, rule, violations)

SPACING_CASES = [
    ("m1_space_0.22", "Metal1", "M1.e", 0),
    ("m1_space_0.21", "Metal1", "M1.e", 1),
    ("m1_width_0.30", "Metal1", "M1.e", 0),
    ("m1_width_0.31", "Metal1", "M1.e", 1),
    ("m1_run_1.00", "Metal1", "M1.e", 0),
    ("m1_run_1.05", "Metal1", "M1.e", 1),
    ("m1_narrow_left_0.21", "Metal1", "M1.e", 1),
    # missed by the kit's deck, which checks the metal against its own wide part
    ("m1_both_wide_0.21", "Metal1", "M1.e", 1),
    ("m1_pair_in_child", "Metal1", "M1.e", 2),
    ("m1_pair_across_cells", "Metal1", "M1.e", 1),
    ("m2_space_0.24", "Metal2", "M2.e", 0),
    ("m2_space_0.23", "Metal2", "M2.e", 1),
    ("m3_space_0.24", "Metal3", "M3.e", 0),
    ("m3_space_0.23", "Metal3", "M3.e", 1),
    ("m4_space_0.24", "Metal4", "M4.e", 0),
    ("m4_space_0.23", "Metal4", "M4.e", 1),
    ("m5_space_0.24", "Metal5", "M5.e", 0),
    ("m5_space_0.23", "Metal5", "M5.e", 1),
    ("m2_width_0.39", "Metal2", "M2.e", 0),
    ("m2_width_0.40", "Metal2", "M2.e", 1),
    ("m1_ten_space_0.60", "Metal1", "M1.f", 0),
    ("m1_ten_space_0.59", "Metal1", "M1.f", 1),
    ("m1_ten_width_10.0", "Metal1", "M1.f", 0),
    ("m1_ten_run_10.0", "Metal1", "M1.f", 0),
    ("m1_ten_both_wide_0.59", "Metal1", "M1.f", 1),
    ("m4_ten_space_0.60", "Metal4", "M4.f", 0),
    ("m4_ten_space_0.59", "Metal4", "M4.f", 1),
    ("tm2_space_5.0", "TopMetal2", "TM2.bR", 0),
    ("tm2_space_4.9", "TopMetal2", "TM2.bR", 1),
    ("tm2_width_5.0", "TopMetal2", "TM2.bR", 0),
    ("tm2_run_50", "TopMetal2", "TM2.bR", 0),
    ("tm2_in_ind_4.9", "TopMetal2", "TM2.bR", 0),
]


@pytest.mark.parametrize("case, layer, rule, violations", SPACING_CASES)
def test_wide_metal_spacing(tmp_path, case, layer, rule, violations):
    result, figures, absent, verdict = run_rules(rule_layouts.write_case(case, tmp_path))
    drawn = sorted({"Metal1", layer})
    assert figures == expected_figures(3.0, drawn, {rule: violations})
    assert absent == [name for name in METAL_RULES if name not in drawn]
    if violations:
        assert (result.returncode, verdict) == (1, f"RULES FAIL: {rule}")
    else:
        assert (result.returncode, verdict) == (0, "RULES PASS")


# inputs that must stop the check


def check_cannot_run(result, message):
    assert result.returncode == 2
    assert result.stdout == ""
    assert message in result.stderr


def test_missing_file_fails(tmp_path):
    check_cannot_run(run_rules(tmp_path / "no_such_file.gds")[0], "can't open")


def test_folder_fails(tmp_path):
    check_cannot_run(run_rules(tmp_path)[0], "can't open")


def test_text_file_fails(tmp_path):
    path = tmp_path / "notes.gds"
    path.write_text("not a layout\n")
    check_cannot_run(run_rules(path)[0], "not a GDS file")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    check_cannot_run(run_rules(path)[0], "not a GDS file")


def test_truncated_gds_fails(tmp_path):
    path = rule_layouts.write_case("m1_space_0.22", tmp_path)
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    check_cannot_run(run_rules(path)[0], "can't read")


def test_oasis_file_fails(tmp_path):
    check_cannot_run(run_rules(rule_layouts.write_case("m1_space_0.22", tmp_path, ".oas"))[0], "not a GDS file")


def test_missing_top_cell_fails(tmp_path):
    path = rule_layouts.write_case("m1_space_0.22", tmp_path)
    check_cannot_run(run_rules(path, "--top", "no_such_cell")[0], "no cell named no_such_cell")


def test_two_top_cells_need_a_name(tmp_path):
    path = rule_layouts.write_case("two_tops", tmp_path)
    check_cannot_run(run_rules(path)[0], "several top cells")
    result, figures, _, verdict = run_rules(path, "--top", "top")
    assert (result.returncode, verdict) == (0, "RULES PASS")
    assert figures == expected_figures(3.0, ["Metal1"])


@pytest.mark.parametrize(
    "case, message",
    [
        ("no_metal", "no Metal1 to Metal5 or TopMetal2"),
        ("no_nplus", "no N+ Activ in PWell"),
        ("nplus_only_in_nwell", "no N+ Activ in PWell"),
    ],
)
def test_layout_without_a_rule_layer_fails(tmp_path, case, message):
    check_cannot_run(run_rules(rule_layouts.write_case(case, tmp_path))[0], message)


# agreement with the kit's own tables


def kit_layers():
    properties = ElementTree.parse(KIT_KLAYOUT / "sg13g2.lyp").getroot()
    layers = {}
    for entry in properties.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and "/" in source:
            layer, datatype = source.split("@")[0].split("/")
            layers[name] = (int(layer), int(datatype))
    return layers


@pytest.mark.parametrize("table", [check_rules.LAYERS, rule_layouts.LAYERS])
def test_layer_numbers_match_the_kit(table):
    kit = kit_layers()
    for name, number in table.items():
        assert kit[name if "." in name else f"{name}.drawing"] == number, name


def test_limits_match_the_kit():
    kit = json.loads((KIT_KLAYOUT / "drc" / "rule_decks" / "sg13g2_tech_default.json").read_text())["drc_rules"]
    assert check_rules.LU_B_LIMIT == kit["LU_b"]
    for rule, _, width, run, space in check_rules.SPACING_RULES:
        key = {"M1.e": "M1_e", "M1.f": "M1_f", "TM2.bR": "TM2_bR"}.get(rule, f"Mn_{rule[-1]}")
        assert (width, run, space) == (kit[f"{key}_w"], kit[f"{key}_cr"], kit[key]), rule
