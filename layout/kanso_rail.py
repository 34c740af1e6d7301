# kanso_rail layout: the cell users place. kanso_rail_core as drawn, placed once; a short strap on
# the core's own port metal joins FB_DIV to FB_AMP (the feedback net FB, which gets no pin and no
# label here); every other port of the core is labelled again in this top cell. Run as
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/kanso_rail.py -rd out=build/gds
# It reads OUT/kanso_rail_core.gds (make layout) and writes OUT/kanso_rail.gds (OUT from
# -rd out=..., default build/gds).
#
# The ports are the core's labels, whatever they are, but FB_DIV and FB_AMP: a port the core
# gains is labelled here with no edit. Each is drawn as the core draws its own (layout/
# kanso_rail_core.py, pin()): the metal, the pin layer (datatype 2) over it and a text label
# (datatype 25) of the port's name, over the core's port metal.
import os
import pya

OUT = globals().get("out", "build/gds")
CORE = "kanso_rail_core"
TOP = "kanso_rail"
FB = ("FB_DIV", "FB_AMP")
# kit metals (sg13g2.map): drawing 0, pin 2, text 25, from the bottom up
METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126,
          "TopMetal2": 134}
PIN, TEXT = 2, 25
# the strap may come no nearer to metal of another net than this (Mn.e for wide lines, 0.24 um,
# with margin)
CLEAR = 0.3


def core_ports(ly, core):
    """[(name, metal, port box)] from the labels in the core's own cell: each label's port box is
    the smallest pin shape under it, else the smallest drawn metal of its layer there."""
    ports = []
    for metal, num in METALS.items():
        texts = ly.find_layer(num, TEXT)
        if texts is None:
            continue
        for s in core.shapes(texts).each():
            if not s.is_text():
                continue
            p = pya.DPoint(s.dtext.x, s.dtext.y)
            spot = pya.DBox(p, p)
            boxes = []
            pins = ly.find_layer(num, PIN)
            if pins is not None:
                boxes = [b.dbbox() for b in core.shapes(pins).each_touching(spot) if not b.is_text()]
            if not boxes and ly.find_layer(num, 0) is not None:
                it = core.begin_shapes_rec_touching(ly.find_layer(num, 0), spot)
                while not it.at_end():
                    boxes.append(it.shape().dbbox().transformed(it.dtrans()))
                    it.next()
            boxes = [b for b in boxes if b.contains(p)]
            if not boxes:
                raise RuntimeError("%s: label %s lies on no %s" % (CORE, s.text_string, metal))
            ports.append((s.text_string, metal, min(boxes, key=lambda b: b.area())))
    names = [name for name, _, _ in ports]
    for name in FB:
        if names.count(name) != 1:
            raise RuntimeError("%s: %d labels %s, one wanted" % (CORE, names.count(name), name))
    return ports


def covered(ly, core, metal, box):
    """The metals above `metal` over the port box, with the share of it each covers."""
    found = []
    for other in list(METALS)[list(METALS).index(metal) + 1:]:
        li = ly.find_layer(METALS[other], 0)
        if li is None:
            continue
        over = pya.Region(core.begin_shapes_rec_overlapping(li, box.to_itype(ly.dbu)))
        share = (over & pya.Region(box.to_itype(ly.dbu))).area() / max(box.to_itype(ly.dbu).area(), 1)
        if share > 0:
            found.append("%s %.0f%%" % (other, 100 * share))
    return found


def draw_strap(ly, core, top, ports):
    """A strap on the FB ports' metal across the gap between their two port boxes, as wide as the
    boxes' common span: they must stand one over the other, and no metal of another net may
    come within CLEAR of the strap."""
    (_, m1, b1), (_, m2, b2) = [next(p for p in ports if p[0] == name) for name in FB]
    if m1 != m2:
        raise RuntimeError("FB_DIV is on %s and FB_AMP on %s: no strap on one metal" % (m1, m2))
    x1, x2 = max(b1.left, b2.left), min(b1.right, b2.right)
    if x2 - x1 < 0.2:
        raise RuntimeError("FB_DIV and FB_AMP do not stand one over the other")
    strap = pya.DBox(x1, min(b1.bottom, b2.bottom), x2, max(b1.top, b2.top))
    # every piece of the metal that touches neither FB port box is another net's
    li = ly.find_layer(METALS[m1], 0)
    metal = pya.Region(core.begin_shapes_rec(li)).merged()
    fb = pya.Region(b1.to_itype(ly.dbu)) + pya.Region(b2.to_itype(ly.dbu))
    near = metal.not_interacting(fb) & pya.Region(strap.enlarged(CLEAR, CLEAR).to_itype(ly.dbu))
    if not near.is_empty():
        raise RuntimeError("the FB strap at %s comes within %.2f um of other metal at %s"
                           % (strap, CLEAR, near.bbox().to_dtype(ly.dbu)))
    top.shapes(ly.layer(METALS[m1], 0)).insert(strap)
    return m1, strap


def main():
    ly = pya.Layout()
    ly.read(os.path.join(OUT, CORE + ".gds"))
    core = ly.cell(CORE)
    if core is None:
        raise RuntimeError("%s has no cell %s" % (os.path.join(OUT, CORE + ".gds"), CORE))
    ports = core_ports(ly, core)
    top = ly.create_cell(TOP)
    top.insert(pya.DCellInstArray(core.cell_index(), pya.DTrans()))
    metal, strap = draw_strap(ly, core, top, ports)
    print("%s: FB strap on %s, %.2f x %.2f um at %s" % (TOP, metal, strap.width(), strap.height(),
                                                        strap))
    for name, metal, box in ports:
        if name in FB:
            continue
        num = METALS[metal]
        top.shapes(ly.layer(num, 0)).insert(box)
        top.shapes(ly.layer(num, PIN)).insert(box)
        top.shapes(ly.layer(num, TEXT)).insert(pya.DText(name, box.center().x, box.center().y))
        above = covered(ly, core, metal, box)
        print("  %s on %s at %s, under %s" % (name, metal, box, ", ".join(above) or "no metal"))
    if [c.name for c in ly.top_cells()] != [TOP]:
        raise RuntimeError("top cells: %s" % ", ".join(c.name for c in ly.top_cells()))
    gds = os.path.join(OUT, TOP + ".gds")
    ly.write(gds)
    bb = top.dbbox()
    print("%s: %.2f x %.2f um, %.4f mm2" % (TOP, bb.width(), bb.height(), bb.area() * 1e-6))


main()
