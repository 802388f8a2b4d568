# ==============================================================================
# test_rules.py : latch-up and wide-metal spacing measurement on drawn cases
# ==============================================================================

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from cases.rule_cases import (CASES, GRID_TOLERANCE_UM, LAYERS, LU_TOLERANCE_UM, NONE, TOP,
                              UNMEASURED)
from layout import rules

ROOT = Path(__file__).resolve().parents[1]


def kit_deck():
    """The kit's DRC rule decks, with PDK_ROOT naming the kit or the folder of kits."""
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    kit = root if (root / "libs.tech").is_dir() else root / "ihp-sg13g2"
    return kit / "libs.tech/klayout/tech/drc/rule_decks"


def draw(path, shapes, dbu=0.001):
    layout = db.Layout()
    layout.dbu = dbu
    cell = layout.create_cell(TOP)
    for layer, x1, y1, x2, y2 in shapes:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def run_cli(*args, script=False):
    command = [sys.executable, "layout/rules.py"] if script else [sys.executable, "-m", "layout.rules"]
    return subprocess.run([*command, *map(str, args)], cwd=ROOT, capture_output=True, text=True,
                          timeout=120)


def check(figure, expected):
    value, passed = expected
    assert figure.passed is passed, figure.line()
    if value == UNMEASURED:
        assert not figure.measured and figure.value is None, figure.line()
        return
    assert figure.measured, figure.line()
    if value == NONE:
        assert figure.value is None, figure.line()
        return
    if figure.name.startswith("lu_"):
        assert value - GRID_TOLERANCE_UM <= figure.value <= value + LU_TOLERANCE_UM, figure.line()
    else:
        assert figure.value == pytest.approx(value, abs=GRID_TOLERANCE_UM), figure.line()


# ------------------------------------------------------------------------------
# drawn cases
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(CASES))
def test_case(name, tmp_path):
    case = CASES[name]
    figures = rules.measure(str(draw(tmp_path / f"{name}.gds", case["shapes"])), TOP)

    assert [figure.name for figure in figures] == ["lu_b_max_um"] + [r.figure for r in rules.WIDE_RULES]
    for figure in figures:
        if figure.name in case["expect"]:
            check(figure, case["expect"][figure.name])
        elif figure.name == "lu_b_max_um":
            check(figure, (UNMEASURED, False))
        else:
            check(figure, (NONE, True))


@pytest.mark.parametrize("dbu", [0.0005, 0.005, 0.02])
def test_other_database_units(dbu, tmp_path):
    for name in ("lu_diagonal", "m2_wide_fail"):
        case = CASES[name]
        figures = {f.name: f for f in rules.measure(str(draw(tmp_path / f"{name}.gds", case["shapes"], dbu)), TOP)}
        for figure_name, expected in case["expect"].items():
            check(figures[figure_name], expected)


@pytest.mark.parametrize("name, code", [("lu_beside", 0), ("lu_no_tie", 1), ("lu_just_over", 1),
                                        ("lu_no_nplus", 2), ("m2_wide_pass", 2)])
def test_exit_code(name, code, tmp_path):
    path = draw(tmp_path / f"{name}.gds", CASES[name]["shapes"])
    assert rules.exit_code(rules.measure(str(path), TOP)) == code


# ------------------------------------------------------------------------------
# command line
# ------------------------------------------------------------------------------

def test_cli_prints_each_figure_and_passes(tmp_path):
    result = run_cli(draw(tmp_path / "a.gds", CASES["lu_beside"]["shapes"]), TOP)

    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 1 + len(rules.WIDE_RULES)
    assert re.match(r"lu_b_max_um = 12\.0\d\d  \(LU\.b, at most 20 um\)  pass", lines[0])
    assert "metal3_wide_space_min_um = none (no Metal3 shapes)  (M3.e, at least 0.24 um)  pass" in lines


def test_cli_as_script_fails_a_broken_rule(tmp_path):
    result = run_cli(draw(tmp_path / "a.gds", CASES["lu_just_over"]["shapes"]), TOP, script=True)

    assert result.returncode == 1
    assert re.match(r"lu_b_max_um = 20\.2\d\d  \(LU\.b, at most 20 um\)  FAIL", result.stdout)


def test_cli_fails_a_wide_space(tmp_path):
    shapes = CASES["lu_beside"]["shapes"] + CASES["m2_wide_fail"]["shapes"]
    result = run_cli(draw(tmp_path / "a.gds", shapes), TOP)

    assert result.returncode == 1
    assert "metal2_wide_space_min_um = 0.200  (M2.e, at least 0.24 um)  FAIL" in result.stdout


def test_cli_fails_what_it_cannot_measure(tmp_path):
    result = run_cli(draw(tmp_path / "a.gds", CASES["m2_wide_pass"]["shapes"]), TOP)

    assert result.returncode == 2
    assert result.stdout.startswith("lu_b_max_um = not measured (no N+ Activ in PWell")
    assert "FAIL" in result.stdout.splitlines()[0]


def unreadable(tmp_path):
    good = draw(tmp_path / "good.gds", CASES["lu_beside"]["shapes"]).read_bytes()
    files = {
        "missing": tmp_path / "missing.gds",
        "empty": tmp_path / "empty.gds",
        "text": tmp_path / "text.gds",
        "garbled": tmp_path / "garbled.gds",
        "truncated": tmp_path / "truncated.gds",
    }
    files["empty"].write_bytes(b"")
    files["text"].write_text("this is not a layout\n")
    files["garbled"].write_bytes(bytes((i * 97 + 13) % 256 for i in range(4096)))
    files["truncated"].write_bytes(good[: len(good) // 2])
    return files


def test_unreadable_files_fail(tmp_path):
    for kind, path in unreadable(tmp_path).items():
        result = run_cli(path, TOP)
        assert result.returncode == 2, kind
        assert result.stdout == "", kind
        assert result.stderr.startswith("measurement error:"), kind
        with pytest.raises(rules.RuleError):
            rules.measure(str(path), TOP)


def test_missing_top_cell_fails(tmp_path):
    path = draw(tmp_path / "a.gds", CASES["lu_beside"]["shapes"])
    result = run_cli(path, "no_such_cell")

    assert result.returncode == 2
    assert result.stdout == ""
    assert "no cell 'no_such_cell'" in result.stderr


def test_wrong_argument_count_fails():
    result = run_cli("only_one.gds")

    assert result.returncode == 2
    assert "usage" in result.stderr


# ------------------------------------------------------------------------------
# rule values and layers against the kit's DRC deck
# ------------------------------------------------------------------------------

def test_rule_values_match_the_kit():
    table = json.loads((kit_deck() / "sg13g2_tech_default.json").read_text())["drc_rules"]
    assert rules.LU_B_MAX_UM == table["LU_b"]
    keys = {"M1.e": "M1_e", "M1.f": "M1_f", "TM2.bR": "TM2_bR"}
    for rule in rules.WIDE_RULES:
        key = keys.get(rule.rule, "Mn_" + rule.rule.split(".")[1])
        assert (rule.space, rule.width, rule.run) == (table[key], table[key + "_w"], table[key + "_cr"]), rule


def test_layers_match_the_kit():
    text = (kit_deck() / "layers_def.drc").read_text()
    found = dict(re.findall(r"^(\w+) = get_polygons\((\d+, \d+)\)", text, re.MULTILINE))
    names = {"Activ": "activ_drw", "nSD:block": "nsd_block", "pSD": "psd_drw", "Ind": "ind_drw",
             "NWell": "nwell_drw", "PWell:block": "pwell_block", "Digisub": "digisub_drw",
             "Metal1": "metal1_drw", "Metal2": "metal2_drw", "Metal3": "metal3_drw",
             "Metal4": "metal4_drw", "Metal5": "metal5_drw", "TopMetal2": "topmetal2_drw"}
    assert set(names) == set(rules.LAYERS)
    for layer, variable in names.items():
        assert found[variable] == "%d, %d" % rules.LAYERS[layer], layer
        if layer in LAYERS:
            assert LAYERS[layer] == rules.LAYERS[layer], layer
