"""Known answers of measure.substrate_ties (ties joined to GND by metal) on tiny layouts.

Each layout is drawn here with klayout.db on the kit's layer numbers (Activ 1/0, pSD 14/0, NWell
31/0, Cont 6/0, Metal1..5 8, 10, 30, 50, 67/0, Via1..4 19, 29, 49, 66/0, TopVia1 125/0, TopMetal1
126/0, TopVia2 133/0, TopMetal2 134/0, MIM 36/0, Metal1 res 8/29, metal text on datatype 25) and
measured by the command that `make kit-rules` runs. A tie is a 1 um ptap with a Cont and a 1 um
Metal1 pad on it.
"""

import os
import random
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = "kanso_rail_core"
LAYER = {"activ": (1, 0), "psd": (14, 0), "nwell": (31, 0), "cont": (6, 0), "mim": (36, 0),
         "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0),
         "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0),
         "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0), "topvia2": (133, 0),
         "topmetal2": (134, 0), "metal1_res": (8, 29)}
STACK = ["metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4", "via4", "metal5",
         "topvia1", "topmetal1", "topvia2", "topmetal2"]
METALS = STACK[::2]


def tie(x, y):
    """A 1 um ptap at (x, y), its Cont and its 1 um Metal1 pad."""
    return [("activ", x, y, x + 1, y + 1), ("psd", x, y, x + 1, y + 1),
            ("cont", x + 0.42, y + 0.42, x + 0.58, y + 0.58), ("metal1", x, y, x + 1, y + 1)]


def stack(x, y, metal, skip=None):
    """A 1 um stack from Metal1 up to `metal` at (x, y): each metal and the via between; the
    via named `skip` left out."""
    layers = STACK[:STACK.index(metal) + 1]
    return [(name, x, y, x + 1, y + 1) if name.startswith(("metal", "topmetal"))
            else (name, x + 0.3, y + 0.3, x + 0.7, y + 0.7)
            for name in layers if name != skip]


def label(metal, x, y, text="GND"):
    return (metal, text, x, y)


def draw(path, shapes, texts=(), top=TOP, child=(), child_texts=()):
    """A GDS of boxes and labels in um (dbu 1 nm); labels on a metal's text layer (datatype 25);
    shapes and labels of `child` go into a cell placed in the top."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    leaf = layout.create_cell("leaf") if child or child_texts else None
    for target, boxes, labels in ((cell, shapes, texts), (leaf, child, child_texts)):
        for name, x1, y1, x2, y2 in boxes:
            target.shapes(layout.layer(*LAYER[name])).insert(db.DBox(x1, y1, x2, y2))
        for metal, text, x, y in labels:
            target.shapes(layout.layer(LAYER[metal][0], 25)).insert(db.DText(text, x, y))
    if leaf is not None:
        cell.insert(db.DCellInstArray(leaf.cell_index(), db.DTrans()))
    layout.write(str(path))
    return path


def run(*args, env=None):
    return subprocess.run([sys.executable, "-m", "measure.substrate_ties", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, env=env)


def figures(path, *top):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must name the kit's folder for this test"
    result = run(path, *(top or (TOP,)))
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = int(value)
    return values


def counts(path):
    values = figures(path)
    return values["ties"], values["ties_off_gnd"], values["gnd_label_nets"]


# ---- ties on GND and off it

def test_two_ties_joined_on_metal1(tmp_path):
    shapes = tie(0, 0) + tie(10, 0) + [("metal1", 0, 0, 11, 1)]
    assert counts(draw(tmp_path / "a.gds", shapes, [label("metal1", 5, 0.5)])) == (2, 0, 1)


@pytest.mark.parametrize("metal", METALS[1:])
def test_second_tie_through_the_via_stack(tmp_path, metal):
    # the first tie's pad holds the label; the second rises to `metal`, runs on it over the
    # first and comes down onto its pad
    shapes = (tie(0, 0) + tie(10, 0) + stack(0, 0, metal) + stack(10, 0, metal)
              + [(metal, 0, 0, 11, 1)])
    assert counts(draw(tmp_path / "a.gds", shapes, [label("metal1", 0.5, 0.5)])) == (2, 0, 1)


@pytest.mark.parametrize("via", STACK[1::2])
def test_one_via_missing_from_the_stack(tmp_path, via):
    # as above over TopMetal2, with one via left out of the second tie's stack: no metal path
    shapes = (tie(0, 0) + tie(10, 0) + stack(0, 0, "topmetal2")
              + stack(10, 0, "topmetal2", skip=via) + [("topmetal2", 0, 0, 11, 1)])
    assert counts(draw(tmp_path / "a.gds", shapes, [label("metal1", 0.5, 0.5)])) == (2, 1, 1)


@pytest.mark.parametrize("metal", METALS)
def test_label_on_each_metal(tmp_path, metal):
    # a label joins the metal of its own number
    shapes = tie(0, 0) + stack(0, 0, metal)
    assert counts(draw(tmp_path / "a.gds", shapes, [label(metal, 0.5, 0.5)])) == (1, 0, 1)


@pytest.mark.parametrize("off_first", [True, False])
def test_tie_whose_metal_misses_gnd_in_either_order(tmp_path, off_first):
    # the second tie's Metal1 pad stops 0.2 um short of the GND strip
    on = tie(0, 0) + [("metal1", 0, 0, 8.8, 1)]
    off = tie(10, 0)
    shapes = off + on if off_first else on + off
    assert counts(draw(tmp_path / "a.gds", shapes, [label("metal1", 0.5, 0.5)])) == (2, 1, 1)


def test_subcell_label_joins_nothing(tmp_path):
    # the placed cell's tie carries its own GND label, with no metal to the top's GND
    child = tie(10, 0)
    path = draw(tmp_path / "a.gds", tie(0, 0), [label("metal1", 0.5, 0.5)], child=child,
                child_texts=[label("metal1", 10.5, 0.5)])
    assert counts(path) == (2, 1, 1)


def test_subcell_metal_joins_the_top(tmp_path):
    # the same with a Metal1 strip in the top cell from the top's pad to the placed cell's
    path = draw(tmp_path / "a.gds", tie(0, 0) + [("metal1", 0, 0, 11, 1)],
                [label("metal1", 0.5, 0.5)], child=tie(10, 0),
                child_texts=[label("metal1", 10.5, 0.5)])
    assert counts(path) == (2, 0, 1)


@pytest.mark.parametrize("mim, off", [(False, 0), (True, 1)])
def test_topvia1_on_mim_is_no_via(tmp_path, mim, off):
    # the second tie reaches TopMetal1 only by a TopVia1; on MIM that is a capacitor's top
    # plate contact, no via from Metal5
    shapes = (tie(0, 0) + tie(10, 0) + stack(0, 0, "topmetal1") + stack(10, 0, "topmetal1")
              + [("topmetal1", 0, 0, 11, 1)] + ([("mim", 9.5, -0.5, 11.5, 1.5)] if mim else []))
    assert counts(draw(tmp_path / "a.gds", shapes, [label("metal1", 0.5, 0.5)])) == (2, off, 1)


def test_metal_under_res_marker_is_cut(tmp_path):
    shapes = tie(0, 0) + tie(10, 0) + [("metal1", 0, 0, 11, 1), ("metal1_res", 5, 0, 6, 1)]
    assert counts(draw(tmp_path / "a.gds", shapes, [label("metal1", 0.5, 0.5)])) == (2, 1, 1)


def test_pplus_in_nwell_is_no_tie(tmp_path):
    shapes = tie(0, 0) + tie(10, 0) + [("nwell", 9, -1, 12, 2)]
    assert counts(draw(tmp_path / "a.gds", shapes, [label("metal1", 0.5, 0.5)])) == (1, 0, 1)


def test_gnd_labels_on_two_nets(tmp_path):
    # two separate GND nets: each tie is on one of them, and the figure says there are two
    shapes = tie(0, 0) + tie(10, 0)
    texts = [label("metal1", 0.5, 0.5), label("metal1", 10.5, 0.5)]
    assert counts(draw(tmp_path / "a.gds", shapes, texts)) == (2, 0, 2)


def test_off_tie_described_on_stderr(tmp_path):
    result = run(draw(tmp_path / "a.gds", tie(0, 0) + tie(10, 0), [label("metal1", 0.5, 0.5),
                                                                   label("metal1", 10.5, 0.5,
                                                                         "VSS")]), TOP)
    assert result.returncode == 0, result.stderr
    assert "ties_off_gnd = 1" in result.stdout
    assert "ptap (10.00, 0.00) to (11.00, 1.00) um" in result.stderr
    assert "VSS (kanso_rail_core)" in result.stderr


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
    whole = draw(tmp_path / "whole.gds", tie(0, 0), [label("metal1", 0.5, 0.5)]).read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole[:len(whole) // 2])
    assert_fails(run(cut, TOP), "unreadable")


def test_missing_top_cell(tmp_path):
    path = draw(tmp_path / "a.gds", tie(0, 0), [label("metal1", 0.5, 0.5)])
    assert_fails(run(path, "nocell"), "no cell nocell")


def test_no_gnd_label_in_top(tmp_path):
    path = draw(tmp_path / "a.gds", tie(0, 0), [label("metal1", 0.5, 0.5, "VSS")])
    assert_fails(run(path, TOP), "no label GND")


def test_gnd_label_only_in_subcell(tmp_path):
    path = draw(tmp_path / "a.gds", tie(0, 0), child=tie(10, 0),
                child_texts=[label("metal1", 10.5, 0.5)])
    assert_fails(run(path, TOP), "no label GND")


def test_gnd_label_on_no_metal(tmp_path):
    # a Metal2 label over Metal1 alone
    path = draw(tmp_path / "a.gds", tie(0, 0), [label("metal2", 0.5, 0.5)])
    assert_fails(run(path, TOP), "lies on no metal2")


def test_no_ptap(tmp_path):
    path = draw(tmp_path / "a.gds", [("metal1", 0, 0, 1, 1)], [label("metal1", 0.5, 0.5)])
    assert_fails(run(path, TOP), "no ptap")


def test_layers_unreadable_without_the_kit(tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    path = draw(tmp_path / "a.gds", tie(0, 0), [label("metal1", 0.5, 0.5)])
    assert_fails(run(path, TOP, env=env), "layers_def.drc")
