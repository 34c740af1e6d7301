"""Known answers of layout/write_lef.py on a tiny layout.

The layout is drawn here with klayout.db on the kit's layer numbers (Metal1 8/0, Metal2 10/0,
Via2 29/0, Metal3 30/0, pin datatype 2, text datatype 25): VIN a Metal3 bar, EN a Metal2 bar with a
Metal3 piece over it joined by a Via2, a Metal3 piece of no port beside VIN and a Metal1 bar of no
port at the lower left, which sets the origin. Its ports are tests/cases/lef_tiny.spice.
"""

import os
import re
import subprocess
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "tests", "cases", "lef_tiny.spice")
LAYER = {"Metal1": (8, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0)}
SHAPES = [("Metal3", 0, 0, 4, 1), ("Metal2", 6, 0, 7, 3), ("Via2", 6.4, 2.4, 6.6, 2.6),
          ("Metal3", 5.5, 2, 8, 3), ("Metal3", 0, 2, 4, 3), ("Metal1", -2, -1, -1, 4)]
LABELS = [("VIN", "Metal3", 2, 0.5), ("EN", "Metal2", 6.5, 0.5)]


def draw(path, labels=LABELS):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("tiny")
    for name, x1, y1, x2, y2 in SHAPES:
        cell.shapes(layout.layer(*LAYER[name])).insert(db.DBox(x1, y1, x2, y2))
    for text, metal, x, y in labels:
        number = LAYER[metal][0]
        cell.shapes(layout.layer(number, 25)).insert(db.DText(text, x, y))
    layout.write(str(path))
    return path


def run(gds, lef, schematic=SCHEMATIC):
    return subprocess.run([sys.executable, "-m", "layout.write_lef", str(gds), str(schematic), str(lef)],
                          capture_output=True, text=True, cwd=ROOT)


def parse(text):
    """SIZE, ORIGIN, {pin: {layer: [rect]}} with OBS as pin "OBS", USE of each pin."""
    size = tuple(map(float, re.search(r"SIZE (\S+) BY (\S+) ;", text).groups()))
    origin = tuple(map(float, re.search(r"ORIGIN (\S+) (\S+) ;", text).groups()))
    shapes, uses, block, layer = {}, {}, None, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"] or words[:1] == ["OBS"]:
            block = words[1] if words[0] == "PIN" else "OBS"
            shapes[block] = {}
        elif words[:1] == ["USE"]:
            uses[block] = words[1]
        elif words[:1] == ["LAYER"] and block:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            shapes[block].setdefault(layer, []).append(tuple(map(float, words[1:5])))
        elif words[:1] == ["END"] and len(words) == 2 and words[1] == block:
            block = None
    return size, origin, shapes, uses


def test_size_pins_and_obstructions(tmp_path):
    result = run(draw(tmp_path / "tiny.gds"), tmp_path / "tiny.lef")
    assert result.returncode == 0, result.stderr
    size, origin, shapes, uses = parse((tmp_path / "tiny.lef").read_text())
    assert size == (10.0, 5.0)
    assert origin == (2.0, 1.0)
    assert shapes["VIN"] == {"Metal3": [(0, 0, 4, 1)]}
    assert shapes["EN"] == {"Metal2": [(6, 0, 7, 3)], "Metal3": [(5.5, 2, 8, 3)]}
    assert shapes["OBS"] == {"Metal1": [(-2, -1, -1, 4)], "Metal3": [(0, 2, 4, 3)]}
    assert uses == {"VIN": "POWER", "EN": "SIGNAL"}


def test_missing_label_fails(tmp_path):
    result = run(draw(tmp_path / "tiny.gds", LABELS[:1]), tmp_path / "tiny.lef")
    assert result.returncode == 1
    assert "EN" in result.stderr
    assert not (tmp_path / "tiny.lef").exists()


def test_label_off_metal_fails(tmp_path):
    result = run(draw(tmp_path / "tiny.gds", [LABELS[0], ("EN", "Metal2", 9, 4)]), tmp_path / "tiny.lef")
    assert result.returncode == 1
    assert "lies on no Metal2" in result.stderr


def test_missing_or_garbled_inputs_fail(tmp_path):
    gds = draw(tmp_path / "tiny.gds")
    assert run(tmp_path / "absent.gds", tmp_path / "a.lef").returncode == 1
    assert run(gds, tmp_path / "a.lef", tmp_path / "absent.spice").returncode == 1
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    result = run(garbled, tmp_path / "a.lef")
    assert result.returncode == 1 and "garbled" in result.stderr
    other = tmp_path / "other.spice"
    other.write_text(".subckt other VIN EN\n.ends\n")
    assert run(gds, tmp_path / "a.lef", other).returncode == 1
    assert not (tmp_path / "a.lef").exists()
