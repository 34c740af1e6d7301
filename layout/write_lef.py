"""The LEF abstract of a drawn cell, written from its GDS.

    python -m layout.write_lef GDS SCHEMATIC LEF      (from the project's root)

The cell is the one of the GDS file's name (build/gds/kanso_rail.gds: kanso_rail), its ports the
.subckt line of that name in SCHEMATIC. Each port needs a label in the cell itself, on any
purpose of a metal's layer number, over that metal. Its PIN (DIRECTION INOUT; USE POWER for VIN
and VOUT, GROUND for GND, SIGNAL else) holds every piece of metal joined to the label through
metal and vias; OBS holds all other metal. The metals are the kit's (LEF names of
$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef, GDS numbers of sg13g2.map), joined
as the kit's LVS deck joins them: metal under its resistor marker (datatype 29) is cut out, and
TopVia1 on MIM is no via. ORIGIN and SIZE come from the cell's bounding box; shapes stay in the
cell's own coordinates. A GDS, cell, schematic or port label that is missing, or a label that names
no port or lies on no metal, stops it with a message and exit status 1.
"""

import os
import re
import sys

import klayout.db as db

from measure.kit_rules import RuleError, open_top

# LEF name: (metal, via from the metal below)
METALS = {"Metal1": (8, None), "Metal2": (10, 19), "Metal3": (30, 29), "Metal4": (50, 49),
          "Metal5": (67, 66), "TopMetal1": (126, 125), "TopMetal2": (134, 133)}
RESISTOR = 29      # datatype of a metal's resistor marker
MIM = (36, 0)      # TopVia1 on it is no via
USE = {"VIN": "POWER", "VOUT": "POWER", "GND": "GROUND"}


class LefError(Exception):
    pass


def ports_of(path, name):
    """The ports of `.subckt name` in a SPICE file, continuation lines joined."""
    if not os.path.isfile(path):
        raise LefError(f"{path}: no such schematic")
    with open(path) as f:
        text = re.sub(r"\n\+", " ", f.read())
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}((?:[ \t]+[^\s=]+(?=\s|$))*)", text)
    if not found or not found[1].split():
        raise LefError(f"{path}: no .subckt {name} with ports")
    return found[1].split()


def open_cell(path):
    """The layout and its cell named as the file, read as measure/kit_rules.py reads a GDS."""
    try:
        return open_top(path, os.path.splitext(os.path.basename(path))[0])
    except RuleError as error:
        raise LefError(str(error)) from None


def nets(layout, cell):
    """The cell's metals (merged, flat) and their connectivity through the vias."""
    def flat(number, datatype=0):
        return db.Region(cell.begin_shapes_rec(layout.layer(number, datatype))).merged()

    tracer = db.LayoutToNetlist(cell.name, layout.dbu)
    drawn, wires, held, below = {}, {}, [], None
    for metal, (number, via) in METALS.items():
        drawn[metal] = flat(number)
        wires[metal] = drawn[metal] - flat(number, RESISTOR)
        tracer.register(wires[metal], metal)
        tracer.connect(wires[metal])
        if via is not None:
            cut = flat(via) - (flat(*MIM) if metal == "TopMetal1" else db.Region())
            held.append(cut)
            tracer.register(cut, f"via{via}")
            tracer.connect(cut)
            tracer.connect(cut, below)
            tracer.connect(cut, wires[metal])
        below = wires[metal]
    tracer.extract_netlist()
    return tracer, drawn, wires, held


def labels(layout, cell):
    """[(text, metal, point)] of the labels in the cell itself on a metal's layer number."""
    by_number = {number: metal for metal, (number, _) in METALS.items()}
    found = []
    for index in layout.layer_indexes():
        metal = by_number.get(layout.get_info(index).layer)
        if metal:
            for shape in cell.shapes(index).each(db.Shapes.STexts):
                found.append((shape.text_string, metal, db.Point(shape.text.x, shape.text.y)))
    return found


def pins(layout, cell, ports):
    """{port: {metal: region}} of the metal joined to each port's labels."""
    tracer, drawn, wires, held = nets(layout, cell)
    found = {port: {} for port in ports}
    for text, metal, point in labels(layout, cell):
        if text not in found:
            raise LefError(f"{cell.name}: the label {text} names no port of the schematic ({' '.join(ports)})")
        net = tracer.probe_net(wires[metal], point)
        if net is None:
            raise LefError(f"{cell.name}: the label {text} at ({point.x * layout.dbu:g}, "
                           f"{point.y * layout.dbu:g}) lies on no {metal}")
        for other in METALS:
            piece = tracer.shapes_of_net(net, wires[other], True)
            found[text][other] = found[text].get(other, db.Region()) + piece
    if missing := [port for port in ports if not found[port]]:
        raise LefError(f"{cell.name}: no label on metal for the port(s) {' '.join(missing)}")
    return found, drawn


def shapes(region, dbu, indent):
    """RECT or POLYGON lines of a region, in um."""
    um = lambda v: f"{v * dbu:.3f}"
    lines = []
    for polygon in region.merged().decompose_convex_to_region(db.Polygon.PO_any).each():
        if polygon.is_box():
            box = polygon.bbox()
            lines.append(f"{indent}RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;")
        else:
            lines.append(f"{indent}POLYGON " + " ".join(f"{um(p.x)} {um(p.y)}" for p in polygon.each_point_hull()) + " ;")
    return lines


def lef(gds, schematic):
    layout, cell = open_cell(gds)
    ports = ports_of(schematic, cell.name)
    found, drawn = pins(layout, cell, ports)
    box, dbu = cell.bbox(), layout.dbu
    um = lambda v: f"{v * dbu:.3f}"
    out = ["# generated by layout/write_lef.py from " + gds + "; do not edit",
           "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
           f"MACRO {cell.name}", "  CLASS BLOCK ;", f"  FOREIGN {cell.name} ;",
           f"  ORIGIN {um(-box.left)} {um(-box.bottom)} ;",
           f"  SIZE {um(box.width())} BY {um(box.height())} ;", "  SYMMETRY X Y ;"]
    for port in ports:
        out += [f"  PIN {port}", "    DIRECTION INOUT ;", f"    USE {USE.get(port, 'SIGNAL')} ;", "    PORT"]
        for metal, region in found[port].items():
            if not region.is_empty():
                out += [f"      LAYER {metal} ;"] + shapes(region, dbu, "        ")
        out += ["    END", f"  END {port}"]
    out.append("  OBS")
    for metal in METALS:
        rest = drawn[metal] - sum((found[port][metal] for port in ports), db.Region())
        if not rest.is_empty():
            out += [f"    LAYER {metal} ;"] + shapes(rest, dbu, "      ")
    out += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(out), box, dbu, ports


def main(argv):
    if len(argv) != 4:
        print("usage: python layout/write_lef.py GDS SCHEMATIC LEF", file=sys.stderr)
        return 2
    gds, schematic, path = argv[1:]
    try:
        text, box, dbu, ports = lef(gds, schematic)
    except LefError as error:
        print(f"write_lef: {error}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w") as f:
        f.write(text)
    print(f"write_lef: {path}: {box.width() * dbu:.3f} x {box.height() * dbu:.3f} um, pins {' '.join(ports)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
