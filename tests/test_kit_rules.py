"""Known answers of measure.kit_rules (LU.b and the wide-line spacing rules) on tiny layouts.

Each layout is drawn here with klayout.db on the kit's layer numbers (Activ 1/0, pSD 14/0, nSD
block 7/21, NWell 31/0, Metal1 8/0, Metal2..5 10, 30, 50, 67/0, TopMetal2 134/0, IND 27/0) and
measured by the command that signoff runs.
"""

import os
import random
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = "kanso_rail_core"
NONE = 1000.0
LAYER = {"activ": (1, 0), "psd": (14, 0), "nsd_block": (7, 21), "nwell": (31, 0),
         "metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0),
         "metal5": (67, 0), "topmetal2": (134, 0), "ind": (27, 0)}
# a ptap with an N+ area 1 um from it, far from everything else: the layouts of the spacing
# tests need an N+ area for LU.b to measure
TIED = [("activ", -300, -300, -299, -299), ("psd", -300, -300, -299, -299),
        ("activ", -298, -300, -297, -299)]


def ptap(x1, y1, x2, y2):
    return [("activ", x1, y1, x2, y2), ("psd", x1, y1, x2, y2)]


def nplus(x1, y1, x2, y2):
    return [("activ", x1, y1, x2, y2)]


def draw(path, shapes, top=TOP, child=()):
    """A GDS of boxes in um (dbu 1 nm); shapes of `child` go into a cell placed in the top."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for target, boxes in ((cell, shapes), (layout.create_cell("leaf") if child else None, child)):
        for name, x1, y1, x2, y2 in boxes:
            target.shapes(layout.layer(*LAYER[name])).insert(db.DBox(x1, y1, x2, y2))
    if child:
        cell.insert(db.DCellInstArray(layout.cell("leaf").cell_index(), db.DTrans()))
    layout.write(str(path))
    return path


def run(*args, env=None):
    return subprocess.run([sys.executable, "-m", "measure.kit_rules", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, env=env)


def figures(path, *top):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must name the kit's folder for this test"
    result = run(path, *(top or (TOP,)))
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


# ---- LU.b

def strip(x0, y0, reach):
    """A 1 um tie, then an N+ strip 2 um on whose far end is `reach` um from the tie."""
    return ptap(x0, y0, x0 + 1, y0 + 1) + nplus(x0 + 3, y0, x0 + 1 + reach, y0 + 1)


@pytest.mark.parametrize("reach, violations", [(19, 0), (21, 1)])
def test_lub_strip_reach(tmp_path, reach, violations):
    values = figures(draw(tmp_path / "a.gds", strip(0, 0, reach)))
    assert values["lub_violations"] == violations
    assert values["lub_worst_um"] == pytest.approx(reach, abs=0.1)


def test_lub_long_strip_tied_at_one_end(tmp_path):
    # 30 um of N+ from a butted tie: its near end touches the tie, its far end is 30 um off;
    # the strip sits in a placed cell, so the layout is measured flat
    shapes = ptap(-1, 0, 0, 1)
    values = figures(draw(tmp_path / "a.gds", shapes, child=nplus(0, 0, 30, 1)))
    assert values["lub_violations"] == 1
    assert values["lub_worst_um"] == pytest.approx(30, abs=0.1)


@pytest.mark.parametrize("violating_first", [True, False])
def test_lub_worst_of_two_areas_in_either_order(tmp_path, violating_first):
    areas = [strip(0, 100, 21), strip(0, 0, 19)]
    shapes = sum(areas if violating_first else areas[::-1], [])
    values = figures(draw(tmp_path / "a.gds", shapes))
    assert values["lub_violations"] == 1
    assert values["lub_worst_um"] == pytest.approx(21, abs=0.1)


@pytest.mark.parametrize("half, violations", [(18, 0), (20, 1)])
def test_lub_guard_ring_worst_at_centre(tmp_path, half, violations):
    # a square of N+ 1 um inside a 1 um ptap ring: every edge is 1 um from the tie, the centre is
    # half + 1 um from it
    inner, outer = half + 1, half + 2
    ring = (ptap(-outer, -outer, outer, -inner) + ptap(-outer, inner, outer, outer)
            + ptap(-outer, -inner, -inner, inner) + ptap(inner, -inner, outer, inner))
    values = figures(draw(tmp_path / "a.gds", ring + nplus(-half, -half, half, half)))
    assert values["lub_violations"] == violations
    assert values["lub_worst_um"] == pytest.approx(half + 1, abs=0.1)


def test_lub_wells_and_nsd_block(tmp_path):
    # N+ in NWell (an ntap) and Activ under nSD block are no N+ of LU.b; P+ in NWell is no tie:
    # the strip's only tie is 32 um from its near end, past a P+ in NWell 2 um from it
    shapes = (strip(0, 100, 19)
              + nplus(100, 0, 160, 1) + [("nwell", 99, -1, 161, 2)]
              + nplus(100, 50, 160, 51) + [("nsd_block", 100, 50, 160, 51)]
              + ptap(0, 0, 1, 1) + [("nwell", -1, -1, 2, 2)]
              + nplus(3, 0, 10, 1) + ptap(35, 0, 36, 1))
    values = figures(draw(tmp_path / "a.gds", shapes))
    assert values["lub_violations"] == 1
    assert values["lub_worst_um"] == pytest.approx(32, abs=0.1)


def test_lub_no_tie_at_all(tmp_path):
    values = figures(draw(tmp_path / "a.gds", nplus(0, 0, 5, 1) + nplus(0, 10, 5, 11)))
    assert values["lub_violations"] == 2
    assert values["lub_worst_um"] == NONE


# ---- wide-line spacing: the rule's wide width, a narrow one under it, a run over the rule's and
# one under it, and a space just over the limit and one just under. Each pair is chosen to catch
# a factor of 2 in width, run or space.
RULES = {
    "wide_m1": dict(layers=["metal1"], wide=0.35, narrow=0.28, run=1.5, short=0.9,
                    inside=0.23, outside=0.21),
    "wide_m1_10": dict(layers=["metal1"], wide=12, narrow=9, run=15, short=9,
                       inside=0.61, outside=0.59),
    "wide_mx": dict(layers=["metal2", "metal3", "metal4", "metal5"], wide=0.45, narrow=0.35,
                    run=1.5, short=0.9, inside=0.25, outside=0.23),
    "wide_mx10": dict(layers=["metal2", "metal3", "metal4", "metal5"], wide=12, narrow=9,
                      run=15, short=9, inside=0.61, outside=0.59),
    "wide_tm2": dict(layers=["topmetal2"], wide=6, narrow=4, run=60, short=45,
                     inside=5.1, outside=4.9),
}
RULE_LAYERS = [(rule, layer) for rule, case in RULES.items() for layer in case["layers"]]


def pair(layer, width, other, run, space, y=0):
    """Two lines along x, `width` and `other` wide, side by side for `run` at `space` apart."""
    length = 2 * run
    return [(layer, 0, y, length, y + width),
            (layer, length - run, y + width + space, 2 * length - run, y + width + space + other)]


def wide_figures(tmp_path, rule, shapes):
    values = figures(draw(tmp_path / "a.gds", TIED + shapes))
    return values[f"{rule}_violations"], values[f"{rule}_min_space_um"]


@pytest.mark.parametrize("rule, layer", RULE_LAYERS)
def test_wide_space_just_inside(tmp_path, rule, layer):
    case = RULES[rule]
    shapes = pair(layer, case["wide"], case["wide"], case["run"], case["inside"])
    violations, space = wide_figures(tmp_path, rule, shapes)
    assert violations == 0
    assert space == pytest.approx(case["inside"], abs=0.002)


@pytest.mark.parametrize("rule, layer", RULE_LAYERS)
def test_wide_space_just_outside(tmp_path, rule, layer):
    case = RULES[rule]
    shapes = pair(layer, case["wide"], case["wide"], case["run"], case["outside"])
    violations, space = wide_figures(tmp_path, rule, shapes)
    assert violations == 1
    assert space == pytest.approx(case["outside"], abs=0.002)


@pytest.mark.parametrize("rule", RULES)
def test_wide_next_to_narrow(tmp_path, rule):
    # the rule holds where at least one of the two lines is wide
    case = RULES[rule]
    shapes = pair(case["layers"][0], case["narrow"], case["wide"], case["run"], case["outside"])
    violations, space = wide_figures(tmp_path, rule, shapes)
    assert violations == 1
    assert space == pytest.approx(case["outside"], abs=0.002)


@pytest.mark.parametrize("rule", RULES)
def test_wide_not_applied_to_narrow_pair(tmp_path, rule):
    case = RULES[rule]
    shapes = pair(case["layers"][0], case["narrow"], case["narrow"], case["run"],
                  case["outside"])
    assert wide_figures(tmp_path, rule, shapes) == (0, NONE)


@pytest.mark.parametrize("rule", RULES)
def test_wide_not_applied_to_short_run(tmp_path, rule):
    case = RULES[rule]
    shapes = pair(case["layers"][0], case["wide"], case["wide"], case["short"], case["outside"])
    assert wide_figures(tmp_path, rule, shapes) == (0, NONE)


@pytest.mark.parametrize("violating_first", [True, False])
@pytest.mark.parametrize("rule", RULES)
def test_wide_worst_of_two_pairs_in_either_order(tmp_path, rule, violating_first):
    # the pairs lie apart, on the rule's first and last layer
    case = RULES[rule]
    apart = 4 * (case["wide"] + case["run"]) + 20
    pairs = [pair(case["layers"][0], case["wide"], case["wide"], case["run"], case["outside"]),
             pair(case["layers"][-1], case["wide"], case["wide"], case["run"], case["inside"],
                  y=apart)]
    shapes = sum(pairs if violating_first else pairs[::-1], [])
    violations, space = wide_figures(tmp_path, rule, shapes)
    assert violations == 1
    assert space == pytest.approx(case["outside"], abs=0.002)


def test_wide_tm2_leaves_inductors_out(tmp_path):
    # TM2.bR takes its wide lines from TopMetal2 outside IND
    case = RULES["wide_tm2"]
    shapes = pair("topmetal2", case["wide"], case["wide"], case["run"], case["outside"])
    shapes += [("ind", -1, -1, 5 * case["run"], 30)]
    assert wide_figures(tmp_path, "wide_tm2", shapes) == (0, NONE)


# ---- a layout that can't be measured gives no figure and a non-zero exit

def assert_fails(result, reason):
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert reason in result.stderr


def test_missing_gds(tmp_path):
    assert_fails(run(tmp_path / "none.gds", TOP), "No such file")


def test_garbled_file(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(random.Random(1).randbytes(4096))
    assert_fails(run(garbled, TOP), "not a GDS stream")


def test_truncated_gds(tmp_path):
    whole = draw(tmp_path / "whole.gds", strip(0, 0, 19)).read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole[:len(whole) // 2])
    assert_fails(run(cut, TOP), "unreadable")


def test_missing_top_cell(tmp_path):
    assert_fails(run(draw(tmp_path / "a.gds", strip(0, 0, 19)), "nocell"), "no cell nocell")


def test_no_top_cell(tmp_path):
    empty = tmp_path / "empty.gds"
    db.Layout().write(str(empty))
    assert_fails(run(empty), "0 top cells")


def test_layers_unreadable_without_the_kit(tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    assert_fails(run(draw(tmp_path / "a.gds", strip(0, 0, 19)), TOP, env=env), "layers_def.drc")


def test_no_nplus_to_measure(tmp_path):
    shapes = pair("metal1", 0.35, 0.35, 1.5, 0.23)
    assert_fails(run(draw(tmp_path / "a.gds", shapes), TOP), "nothing to measure")
