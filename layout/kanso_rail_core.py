# kanso_rail_core layout: the kit's PCells placed one at a time, every wire an explicit rectangle
# or via. Run as
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/kanso_rail_core.py -rd out=build/gds
# It writes OUT/kanso_rail_core.gds (OUT from -rd out=..., default build/gds) and docs/layout.png.
#
# Floorplan (y up):
#   pass_device, hm_ota's feed-forward capacitor over it | fb_divider (turned) | wake_detector |
#   bias_mirror                                                              pins falling
#   channel: one Metal3 track a net, the ports labelled at the tracks' left ends; under the
#            tracks the rppd array of the soft-start, shunt and precharge strings
#   hm_ota over tracking_rz and Rz | enable_ss                              pins rising
#   ret_level under both, its join timer's capacitor at its right end, right of the Cc
#   Cc: four cmim units 2 x 2 over hm_ota and the channel
#   ramp capacitor (ret_level): three cmim units over the channel and enable_ss right of the Cc,
#   a fourth over the channel and bias_mirror
# Every pin runs straight up or down on a Metal4 column to its track, over the blocks between if
# need be: the blocks use Metal1 and Metal2 only, but for the caps of enable_ss, wake_detector and
# ret_level, which stand over their own rows, so the Cc and the ramp capacitor may stand over any
# other part.
# The upper row's blocks are mirrored so that their pins face the channel, enable_ss likewise.
import os
import pya

OUT = globals().get("out", "build/gds")

# kit layers (sg13g2.map)
LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
# via: size, space in arrays (V*.b1, TV1.b), enclosure by the metal below and above (endcap values)
VIA_RULE = {"Via1": (0.19, 0.29, 0.05, 0.05), "Via2": (0.19, 0.29, 0.05, 0.05),
            "Via3": (0.19, 0.29, 0.05, 0.05), "Via4": (0.19, 0.29, 0.05, 0.05),
            "TopVia1": (0.42, 0.42, 0.10, 0.42)}
GRID = 0.005


def g(v):
    """Snap to the kit's 5 nm grid."""
    return round(v / GRID) * GRID


def layer(ly, name, purpose=None):
    num, dt = LAYER[name]
    return ly.layer(num, dt if purpose is None else purpose)


def rect(cell, name, x1, y1, x2, y2):
    ly = cell.layout()
    cell.shapes(layer(ly, name)).insert(pya.DBox(g(x1), g(y1), g(x2), g(y2)))


def vias(cell, via, x1, y1, x2, y2):
    """An array of `via` inside the box (the box is the metal on both sides)."""
    size, space, enc_lo, enc_hi = VIA_RULE[via]
    enc = max(enc_lo, enc_hi)
    pitch = size + space
    spans = []
    for lo, hi in ((x1, x2), (y1, y2)):
        room = hi - lo - 2 * enc
        n = int((room - size) / pitch + 1e-9) + 1
        if room < size:
            raise ValueError("no room for %s in %.3f um" % (via, hi - lo))
        start = g(lo + (hi - lo - (n * size + (n - 1) * space)) / 2)
        spans.append([start + i * pitch for i in range(n)])
    for x in spans[0]:
        for y in spans[1]:
            rect(cell, via, x, y, x + size, y + size)


def via_column(cell, via, x, y1, y2):
    """A column of vias centred on a 0.26 um strip at x, from y1 to y2."""
    size, space = VIA_RULE[via][:2]
    n = int((y2 - y1 - 0.1 - size) / (size + space) + 1e-9) + 1
    y = g((y1 + y2) / 2 - (n * size + (n - 1) * space) / 2)
    for i in range(n):
        rect(cell, via, x - size / 2, y + i * (size + space), x + size / 2, y + i * (size + space) + size)


def stack(cell, lo, hi, x1, y1, x2, y2):
    """Metal boxes from metal `lo` to metal `hi` with the vias between them."""
    i, j = METALS.index(lo), METALS.index(hi)
    for k in range(i, j + 1):
        rect(cell, METALS[k], x1, y1, x2, y2)
    for k in range(i, j):
        vias(cell, VIAS[k], x1, y1, x2, y2)


def pcell(ly, name, **params):
    c = ly.create_cell(name, "SG13_dev", params)
    if c is None:
        raise RuntimeError("PCell %s not found: set KLAYOUT_PATH to the kit's klayout folder" % name)
    return c


def place(cell, child, x, y):
    cell.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(g(x), g(y))))


def pin(cell, metal, name, x1, y1, x2, y2):
    """A port: drawn metal, the pin layer over it and a text label of the port name."""
    ly = cell.layout()
    num, _ = LAYER[metal]
    rect(cell, metal, x1, y1, x2, y2)
    cell.shapes(ly.layer(num, 2)).insert(pya.DBox(g(x1), g(y1), g(x2), g(y2)))
    cell.shapes(ly.layer(num, 25)).insert(pya.DText(name, g((x1 + x2) / 2), g((y1 + y2) / 2)))


def shapes_of(cell, name, purpose=None):
    """Boxes of one layer over the whole hierarchy of `cell`, in its coordinates."""
    boxes = []
    it = cell.begin_shapes_rec(layer(cell.layout(), name, purpose))
    while not it.at_end():
        if not it.shape().is_text():
            boxes.append(it.shape().dbbox().transformed(it.dtrans()))
        it.next()
    return boxes


def read_pins(cell):
    """Metal2 pins of a block: name -> box, from the labels on 10/25 in the block's own cell."""
    ly = cell.layout()
    pins = {}
    boxes = [s.dbbox() for s in cell.shapes(layer(ly, "Metal2", 2)).each()]
    boxes += [s.dbbox() for s in cell.shapes(layer(ly, "Metal2")).each() if not s.is_text()]
    for s in cell.shapes(layer(ly, "Metal2", 25)).each():
        if s.is_text():
            p = pya.DPoint(s.dtext.x, s.dtext.y)
            hit = [b for b in boxes if b.contains(p)]
            if not hit:
                raise RuntimeError("%s: label %s is on no Metal2 shape" % (cell.name, s.text_string))
            pins[s.text_string] = min(hit, key=lambda b: b.area())
    return pins


# ---------------------------------------------------------------------------------------------
# pass_device: sg13_hv_pmos w=1000u l=0.4u ng=100 as four PCells of 25 fingers of 10 um
# (w=250u ng=25) in one line, one NWell with an ntap ring; LVS merges the four. One line rather
# than four stacked rows: every strip then runs straight to a strap on its own side, and the
# gate bar faces the channel. Even source/drain strips are VIN (up to the VIN strap), odd ones
# VOUT (down to the VOUT strap), each on its own Metal2 strip. The gates are joined by a poly bar
# under the row, contacted under every finger, and leave on Metal1 at the right end to the GATE
# stack (Metal1 to Metal4): nothing of the device needs Metal5 or TopMetal1, so the Cc may stand
# over it.
PASS_PITCH = 21.0  # PCell to PCell
PASS = {"vin": (13.0, 20.0), "vout": (-11.0, -4.0), "ring_top": 11.0, "ring_bottom": -3.0,
        "gate_stack": 5.2}
# sense finger: one more finger of the pass device's L between its second and third PCells, at the
# same active spacing as the PCells have from each other, so that it sees the array's surroundings.
# Its drain leaves on Metal2 past the VOUT strap to the SENSE pin
SENSE_W = 0.5
SENSE_SLOT = 2.3
SENSE_PIN = (-14.0, -13.0)


def pass_x(k):
    """Left edge of the k-th PCell of the pass device, the sense slot after the second."""
    return k * PASS_PITCH + (SENSE_SLOT if k >= 2 else 0.0)


def draw_pass_device(ly):
    c = ly.create_cell("pass_device")
    unit = pcell(ly, "pmosHV", w="250u", l="0.4u", ng=25)
    act = pya.DBox()
    for b in shapes_of(unit, "Activ"):
        act += b
    strips = sorted(b.center().x for b in shapes_of(unit, "Metal1") if b.height() > 5)
    gates = sorted(b.center().x for b in shapes_of(unit, "GatPoly") if b.height() > 5)
    height = act.top
    row_w = pass_x(3) + act.right
    PASS["row_w"] = row_w
    vin_lo, vin_hi = PASS["vin"]
    vout_lo, vout_hi = PASS["vout"]
    for k in range(4):
        x0 = pass_x(k)
        place(c, unit, x0, 0)
        for i, xs in enumerate(strips):
            x = x0 + xs
            rect(c, "Metal1", x - 0.105, 0, x + 0.105, height)
            via_column(c, "Via1", x, 0, height)
            if i % 2 == 0:  # source: VIN, crosses the top ring (tied there) into the VIN strap
                rect(c, "Metal2", x - 0.13, 0, x + 0.13, vin_hi)
                y = PASS["ring_top"] + 0.405
                rect(c, "Via1", x - 0.095, y, x + 0.095, y + 0.19)
                via_column(c, "Via2", x, vin_lo, vin_hi)
            else:  # drain: VOUT, crosses the gate bar and the bottom ring into the VOUT strap
                rect(c, "Metal2", x - 0.13, vout_lo, x + 0.13, height)
                via_column(c, "Via2", x, vout_lo, vout_hi)
        for xg in gates:
            rect(c, "Cont", x0 + xg - 0.08, -0.41, x0 + xg + 0.08, -0.25)
    # sense finger: source to VIN as the array's sources are, drain on its own Metal2 under the
    # VOUT strap, with no via to it
    sense = pcell(ly, "pmosHV", w="%gu" % SENSE_W, l="0.4u", ng=1)
    xs0 = pass_x(1) + PASS_PITCH
    place(c, sense, xs0, 0)
    s_strips = sorted(b.center().x for b in shapes_of(sense, "Metal1"))
    s_gate = [b.center().x for b in shapes_of(sense, "GatPoly")][0]
    for i, xs in enumerate(s_strips):
        x = xs0 + xs
        rect(c, "Metal1", x - 0.105, 0, x + 0.105, SENSE_W)
        rect(c, "Via1", x - 0.095, SENSE_W / 2 - 0.095, x + 0.095, SENSE_W / 2 + 0.095)
        if i == 0:
            rect(c, "Metal2", x - 0.13, 0, x + 0.13, vin_hi)
            y = PASS["ring_top"] + 0.405
            rect(c, "Via1", x - 0.095, y, x + 0.095, y + 0.19)
            via_column(c, "Via2", x, vin_lo, vin_hi)
        else:
            rect(c, "Metal2", x - 0.13, SENSE_PIN[0], x + 0.13, SENSE_W)
            pin(c, "Metal2", "SENSE", x - 0.5, SENSE_PIN[0], x + 0.5, SENSE_PIN[1])
            PASS["sense_x"] = x
    rect(c, "Cont", xs0 + s_gate - 0.08, -0.41, xs0 + s_gate + 0.08, -0.25)
    # gate bar: poly joining every finger under the row, Metal1 along it out to the stack (its
    # 90 um at 0.26 um are some 35 Ohm against 1.5 pF of gate)
    rect(c, "GatPoly", gates[0] - 0.2, -0.48, pass_x(3) + gates[-1] + 0.2, -0.10)
    gs = PASS["gate_stack"]
    rect(c, "Metal1", gates[0] - 0.2, -0.46, row_w + gs + 2.4, -0.20)
    stack(c, "Metal1", "Metal4", row_w + gs, -1.5, row_w + gs + 2.4, 0.9)
    # ntap ring, 1 um wide (NBL.a): top and bottom across, sides between; nBuLay of the bottom
    # piece stays 1.5 um from the sides' (NBL.b), and the gate bar leaves between them
    rt, rb = PASS["ring_top"], PASS["ring_bottom"]
    wide = pcell(ly, "ntap1", w="%.3fu" % (row_w + 4.4), l="1u")
    side = pcell(ly, "ntap1", w="1u", l="10.4u")
    place(c, wide, -2.2, rt)
    place(c, wide, -2.2, rb)
    place(c, side, -2.2, 0.2)
    place(c, side, row_w + 1.2, 0.2)
    rect(c, "Metal1", -2.12, 10.4, -1.28, rt + 0.2)
    rect(c, "Metal1", row_w + 1.28, 10.4, row_w + 2.12, rt + 0.2)
    rect(c, "NWell", -2.82, rb - 0.62, row_w + 2.82, rt + 1.62)
    rect(c, "ThickGateOx", -2.82, rb - 0.62, row_w + 2.82, rt + 1.62)
    # straps over the device (the top level extends them to the trunks)
    rect(c, "Metal3", -2.2, vin_lo, row_w + 2.2, vin_hi)
    rect(c, "Metal3", -2.2, vout_lo, row_w + 2.2, vout_hi)
    pin(c, "Metal3", "VIN", -2.2, vin_lo, 0.8, vin_hi)
    pin(c, "Metal3", "VOUT", -2.2, vout_lo, 0.8, vout_hi)
    pin(c, "Metal4", "GATE", row_w + gs, -1.5, row_w + gs + 2.4, 0.9)
    return c


# ---------------------------------------------------------------------------------------------
# fb_divider: 18 rhigh units w=1u l=51u in a row at 2 um pitch: dummy, then the upper half (A)
# and the lower half (B) as A B B A A B B A ..., then a dummy. Series links alternate between
# the ends: a unit's neighbour in its own half on Metal1, a jump over the other half on Metal2.
# Pins VOUT, FB, GND on the top edge, the ptap row under them.
DIV_PITCH = 2.0
DIV_ORDER = "DABBAABBAABBAABBAD"


def draw_fb_divider(ly):
    c = ly.create_cell("fb_divider")
    unit = pcell(ly, "rhigh", w="1u", l="51u", b=0)
    heads = sorted(shapes_of(unit, "Metal1"), key=lambda b: b.bottom)
    bot, top = heads[0], heads[-1]  # contact metal at the two ends
    n = len(DIV_ORDER)
    for k in range(n):
        place(c, unit, k * DIV_PITCH, 0)
    x = lambda k: k * DIV_PITCH + 0.5  # unit centre
    a = [k for k, t in enumerate(DIV_ORDER) if t == "A"]
    b = [k for k, t in enumerate(DIV_ORDER) if t == "B"]

    def link(k1, k2, end, metal):
        h = bot if end == "bottom" else top
        yc = h.center().y
        if metal == "Metal1":
            rect(c, "Metal1", x(k1) - 0.48, h.bottom, x(k2) + 0.48, h.top)
        else:
            for k in (k1, k2):
                rect(c, "Via1", x(k) - 0.095, yc - 0.095, x(k) + 0.095, yc + 0.095)
            rect(c, "Metal2", x(k1) - 0.15, yc - 0.15, x(k2) + 0.15, yc + 0.15)

    # upper half A: VOUT at the top of a[0], alternating ends, FB at the top of a[-1]
    for i in range(len(a) - 1):
        end = "bottom" if i % 2 == 0 else "top"
        link(a[i], a[i + 1], end, "Metal2" if a[i + 1] - a[i] > 1 else "Metal1")
    # lower half B: FB at the top of b[0], GND at the top of b[-1]
    for i in range(len(b) - 1):
        end = "bottom" if i % 2 == 0 else "top"
        link(b[i], b[i + 1], end, "Metal2" if b[i + 1] - b[i] > 1 else "Metal1")
    yt = top.top
    y_fb = yt + 1.5  # FB track, Metal2
    y_tap = yt + 3.0  # ptap row
    # stubs from the top ends up: VOUT, FB (a[-1], b[0]), GND (b[-1], dummies)
    gnd = [b[-1], 0, n - 1]
    for k in [a[0], a[-1], b[0]]:
        rect(c, "Metal1", x(k) - 0.25, top.bottom, x(k) + 0.25, y_fb + 0.25)
        rect(c, "Via1", x(k) - 0.095, y_fb - 0.095, x(k) + 0.095, y_fb + 0.095)
    for k in gnd:
        rect(c, "Metal1", x(k) - 0.25, top.bottom, x(k) + 0.25, y_tap + 0.5)
    rect(c, "Metal2", x(b[0]) - 0.25, y_fb - 0.25, x(a[-1]) + 0.25, y_fb + 0.25)
    # dummies: bottom end to the top end on Metal1 outside the row
    for k, xo in ((0, -1.2), (n - 1, (n - 1) * DIV_PITCH + 1.6)):
        rect(c, "Metal1", xo, bot.bottom, xo + 0.6, y_tap + 0.5)
        rect(c, "Metal1", min(xo, x(k)), bot.bottom, max(xo + 0.6, x(k)), bot.top)
        rect(c, "Metal1", min(xo, x(k)), top.bottom, max(xo + 0.6, x(k)), top.top)
    # ptap row across the top, tied to GND
    tap_x1, tap_x2 = -1.2, (n - 1) * DIV_PITCH + 2.2
    place(c, pcell(ly, "ptap1", w="%.3fu" % (tap_x2 - tap_x1), l="1u"), tap_x1, y_tap)
    # pins on the top edge: VOUT rises on Metal2 over the ptap row, FB likewise, GND on the row
    y_pin = y_tap + 1.4
    xv = x(a[0])
    rect(c, "Metal2", xv - 0.5, y_fb - 0.25, xv + 0.5, y_pin)
    pin(c, "Metal2", "VOUT", xv - 0.5, y_pin - 1.0, xv + 0.5, y_pin)
    xf = x(8)
    rect(c, "Metal2", xf - 0.5, y_fb - 0.25, xf + 0.5, y_pin)
    pin(c, "Metal2", "FB", xf - 0.5, y_pin - 1.0, xf + 0.5, y_pin)
    xg = x(13)
    vias(c, "Via1", xg - 0.5, y_tap + 0.08, xg + 0.5, y_tap + 0.92)
    rect(c, "Metal2", xg - 0.5, y_tap + 0.08, xg + 0.5, y_pin)
    pin(c, "Metal2", "GND", xg - 0.5, y_pin - 1.0, xg + 0.5, y_pin)
    return c


# ---------------------------------------------------------------------------------------------
# Leaf blocks: bias_mirror, enable_ss, hm_ota, wake_detector, tracking_rz. Each returns its cell
# with Metal2 pins on the top or bottom edge, labelled on 10/25.
# ---- leaf blocks: begin
BK_LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Metal2.pin": (10, 2), "Metal2.text": (10, 25), "pSD": (14, 0), "Via1": (19, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "ThickGateOx": (44, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}
BK_TRACK = 0.7      # Metal2 track pitch (0.3 um wide, 0.4 um apart)
BK_SPINE = 1.4      # Metal1 spine pitch (0.3 um wide; room for a 1 um port at its end)
BK_GAP = 1.0        # active-to-active gap between neighbours in a row


def bk_um(v):
    return int(round(v * 1000))


def bk_rect(cell, name, x1, y1, x2, y2):
    ly = cell.layout()
    li = ly.layer(*BK_LAYERS[name])
    cell.shapes(li).insert(pya.Box(bk_um(min(x1, x2)), bk_um(min(y1, y2)),
                                   bk_um(max(x1, x2)), bk_um(max(y1, y2))))


def bk_via(cell, x, y, lo=1, hi=2):
    """Via stack centred on (x, y) from Metal<lo> to Metal<hi> (1..5), 0.19 um cuts, square pads."""
    metals = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5"}
    for m in range(lo, hi + 1):
        h = 0.145 if m < 2 else 0.2
        bk_rect(cell, metals[m], x - h, y - h, x + h, y + h)
    for m in range(lo, hi):
        bk_rect(cell, "Via%d" % m, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def bk_place(cell, pcell, params, x, y, rot=0):
    """Place one kit PCell, turned by rot x 90 degrees, with its active area's (or, without one,
    its bbox's) lower left at (x, y). Returns the merged boxes of its layers, in block um."""
    ly = cell.layout()
    sub = ly.create_cell(pcell, "SG13_dev", params)
    act = sub.bbox_per_layer(ly.layer(*BK_LAYERS["Activ"]))
    ref = (act if not act.empty() else sub.bbox()).transformed(pya.Trans(rot, False, 0, 0))
    t = pya.Trans(rot, False, bk_um(x) - ref.left, bk_um(y) - ref.bottom)
    cell.insert(pya.CellInstArray(sub.cell_index(), t))

    def boxes(name):
        reg = pya.Region(sub.begin_shapes_rec(ly.layer(*BK_LAYERS[name]))).merged()
        out = [p.bbox().transformed(t) for p in reg.each()]
        return sorted((b.left / 1000.0, b.bottom / 1000.0, b.right / 1000.0, b.top / 1000.0)
                      for b in out)
    a = boxes("Activ")
    return {"act": a[0] if a else None, "m1": boxes("Metal1"), "poly": boxes("GatPoly"),
            "m5": boxes("Metal5"), "tm1": boxes("TopMetal1")}


class BkBlock:
    """A block under construction: its cell, the Metal2 tracks drawn so far and their nets."""

    def __init__(self, ly, name):
        self.cell = ly.create_cell(name)
        self.tracks = []          # (net, y, x1, x2)
        self.rows_x = []          # (left, right) of each row's active areas

    def track(self, net, y, x1, x2):
        self.tracks.append((net, y, min(x1, x2), max(x1, x2)))

    def row(self, items, base, sd, gates, well=None):
        """One row of devices on a common active bottom, the first one's left edge at x = 0.
        items: ("n"|"p", w, l, ng, d, g, s) for sg13_hv MOS, ("tap", net) for a tie, ("gap", um), and
        ("split", um), a gap that also ends the NWell, so that the devices after it sit in a well of
        their own (tied by their own tap).
        sd, gates: the tracks above (nearest first) and below (nearest first), each a net or a
        tuple of nets that share its height, one beside the other (wire() checks that they keep
        apart).
        well: the net of the row's NWell (PMOS rows), drawn over the whole row or each part of it
        between splits (ThickGateOx covers every row).
        Returns the y of the row's top edge (above its last track)."""
        c = self.cell
        y0 = base + 0.35 + BK_TRACK * len(gates) + 0.65
        gy = bk_levels(gates, y0 - 1.0, -BK_TRACK)
        x = 0.0
        hmax = 0.0
        stubs_sd, stubs_g = [], []
        xs = []
        parts = [0]
        for it in items:
            if it[0] in ("gap", "split"):
                x += it[1]
                if it[0] == "split":
                    parts.append(len(xs))
                continue
            if it[0] == "tap":
                tap = "ntap1" if well else "ptap1"
                d = bk_place(c, tap, {"w": "1u", "l": "1u"}, x, y0)
                a = d["act"]
                stubs_sd.append((it[1], (a[0] + a[2]) / 2, a[3] - 0.1, 0.3))
                hmax = max(hmax, a[3] - a[1])
            else:
                kind, w, l, ng, dn, gn, sn = it
                p = {"w": "%gu" % w, "l": "%gu" % l, "ng": ng}
                d = bk_place(c, "pmosHV" if kind == "p" else "nmosHV", p, x, y0)
                a = d["act"]
                for i, m in enumerate(d["m1"]):     # source, drain, source, ... left to right
                    stubs_sd.append((sn if i % 2 == 0 else dn, (m[0] + m[2]) / 2, m[3] - 0.1, 0.16))
                for f in d["poly"]:
                    fx = (f[0] + f[2]) / 2
                    bk_rect(c, "GatPoly", f[0], a[1] - 0.62, f[2], f[1] + 0.01)
                    bk_rect(c, "Cont", fx - 0.08, a[1] - 0.55, fx + 0.08, a[1] - 0.39)
                    bk_rect(c, "Metal1", fx - 0.13, a[1] - 0.6, fx + 0.13, a[1] - 0.34)
                    stubs_g.append((gn, fx))
                hmax = max(hmax, a[3] - a[1])
            xs.append((a[0], a[2]))
            x = a[2] + BK_GAP
        ytop = y0 + hmax + 0.8
        sy = bk_levels(sd, ytop, BK_TRACK)
        ext = {}
        for net, sx, ystart, wdt in stubs_sd:
            ty = sy[net]
            bk_rect(c, "Metal1", sx - wdt / 2, ystart, sx + wdt / 2, ty)
            bk_via(c, sx, ty)
            ext.setdefault((net, ty), []).append(sx)
        for net, fx in stubs_g:
            ty = gy[net]
            bk_rect(c, "Metal1", fx - 0.13, ty, fx + 0.13, y0 - 0.5)
            bk_via(c, fx, ty)
            ext.setdefault((net, ty), []).append(fx)
        for (net, ty), pts in ext.items():
            self.track(net, ty, min(pts), max(pts))
        xl, xr = xs[0][0], xs[-1][1]
        if well:
            for first, last in zip(parts, parts[1:] + [len(xs)]):
                bk_rect(c, "NWell", xs[first][0] - 0.62, y0 - 0.62, xs[last - 1][1] + 0.62,
                        y0 + hmax + 0.62)
        bk_rect(c, "ThickGateOx", xl - 0.62, y0 - 0.62, xr + 0.62, y0 + hmax + 0.62)
        self.rows_x.append((xl, xr))
        return ytop + BK_TRACK * (len(sd) - 1) + 0.35

    def wire(self, spines, ports, top, bottom):
        """Draw every track, extended to its net's spine (net -> x), the spines, and the ports
        (net -> "top" or "bottom") at the given edge y, or at the block's edge if that is further.
        Tracks of two nets at one height must stay 0.4 um apart, end to end."""
        c = self.cell
        bb = c.dbbox()
        top, bottom = max(top, bb.top), min(bottom, bb.bottom)
        span = {}
        drawn = []
        for net, y, x1, x2 in self.tracks:
            if net in spines:
                sx = spines[net]
                x1, x2 = min(x1, sx), max(x2, sx)
                bk_via(c, sx, y)
                lo, hi = span.get(net, (y, y))
                span[net] = (min(lo, y), max(hi, y))
            for other, oy, ox1, ox2 in drawn:
                if other != net and abs(oy - y) < BK_TRACK - 0.05 and x1 < ox2 + 0.8 and ox1 < x2 + 0.8:
                    raise RuntimeError("%s: the tracks of %s and %s meet at y = %.2f"
                                       % (c.name, net, other, y))
            drawn.append((net, y, x1, x2))
            bk_rect(c, "Metal2", x1 - 0.2, y - 0.15, x2 + 0.2, y + 0.15)
        for net, sx in spines.items():
            lo, hi = span[net]
            if net in ports:
                if ports[net] == "top":
                    hi = top - 0.5
                else:
                    lo = bottom + 0.5
                py = hi if ports[net] == "top" else lo
                bk_via(c, sx, py)
                bk_pin(c, net, sx - 0.5, py - 0.5, sx + 0.5, py + 0.5)
            bk_rect(c, "Metal1", sx - 0.15, lo - 0.2, sx + 0.15, hi + 0.2)


def bk_levels(levels, y, step):
    """net -> track height: the i-th entry of `levels` (a net, or a tuple of nets that share the
    height) at y + i step."""
    return {n: y + step * i for i, e in enumerate(levels) for n in (e if isinstance(e, tuple) else (e,))}


def bk_pin(cell, net, x1, y1, x2, y2):
    """A port: Metal2 drawing, Metal2 pin and a Metal2 text label of the net's name."""
    bk_rect(cell, "Metal2", x1, y1, x2, y2)
    bk_rect(cell, "Metal2.pin", x1, y1, x2, y2)
    ly = cell.layout()
    cell.shapes(ly.layer(*BK_LAYERS["Metal2.text"])).insert(
        pya.Text(net, pya.Trans(bk_um((x1 + x2) / 2), bk_um((y1 + y2) / 2))))


def bk_cap(b, size, x, y, top_net, bot_net, y_top, y_bot, side):
    """A cmim of size x size um with its Metal5 plate's lower left at (x, y), wired out of its
    "left" or "right" side: the bottom plate by a Metal5 tab at y_bot, the top plate by TopMetal1
    onto a Metal5 island at y_top, each with a via stack down to Metal2 left as a track end."""
    c = b.cell
    d = bk_place(c, "cmim", {"w": "%gu" % size, "l": "%gu" % size}, x, y)
    m5, tm = d["m5"][0], d["tm1"][0]
    s = 1 if side == "right" else -1
    e = m5[2] if side == "right" else m5[0]           # the plate's edge on that side
    bk_rect(c, "Metal5", e - s * 0.5, y_bot - 0.5, e + s * 3.6, y_bot + 0.5)
    bk_via(c, e + s * 3.1, y_bot, 2, 5)
    b.track(bot_net, y_bot, e + s * 3.1, e + s * 3.1)
    xi = e + s * 0.6                                  # the island's inner edge
    t = tm[2] if side == "right" else tm[0]
    bk_rect(c, "TopMetal1", t - s * 2.0, y_top - 0.82, xi + s * 1.64, y_top + 0.82)
    bk_rect(c, "TopVia1", xi + s * 0.61, y_top - 0.21, xi + s * 1.03, y_top + 0.21)
    bk_rect(c, "Metal5", xi, y_top - 0.82, xi + s * 3.0, y_top + 0.82)
    bk_via(c, xi + s * 2.5, y_top, 2, 5)
    b.track(top_net, y_top, xi + s * 2.5, xi + s * 2.5)
    return m5


def bk_finish(b):
    """Move the block so that its bounding box starts at the origin."""
    bb = b.cell.bbox()
    b.cell.transform(pya.Trans(-bb.left, -bb.bottom))
    return b.cell


def draw_bias_mirror(ly):
    b = BkBlock(ly, "bias_mirror")
    # the PB leg and the start leg in two rows, one over the other at the same x, each with its
    # switches beside it; a tie at both ends of each 36 um leg keeps all of it within LU.b's 20 um
    # of one
    n = [("tap", "GND"),
         ("n", 2, 36, 1, "LEG", "IBIAS", "GND"),
         ("tap", "GND"),
         ("n", 1, 0.45, 1, "PB", "EN_I", "LEG"),
         ("tap", "GND")]
    y = b.row(n, 0.0, sd=["GND", "LEG", "PB"], gates=["IBIAS", "EN_I"])
    s = [("tap", "GND"),
         ("n", 2, 18, 1, "START_LEG", "IBIAS", "GND"),
         ("tap", "GND"),
         ("n", 1, 0.45, 1, "START_MID", "START", "START_LEG"),
         ("n", 1, 0.45, 1, "START_MID", "FB_LOW", "START_LEG"),
         ("n", 1, 0.45, 1, "PB", "EN_I", "START_MID"),
         ("tap", "GND")]
    y = b.row(s, y + 2.0, sd=["GND", "START_LEG", "START_MID", "PB"],
              gates=["IBIAS", "START", "FB_LOW", "EN_I"])
    # the NMOS diode's two units
    d = [("tap", "GND"),
         ("n", 2, 4, 1, "IBIAS", "IBIAS", "GND"),
         ("n", 2, 4, 1, "IBIAS", "IBIAS", "GND"),
         ("tap", "GND")]
    y = b.row(d, y + 2.0, sd=["GND", "IBIAS"], gates=["IBIAS"])
    p = [("tap", "VIN"),
         ("p", 2, 4, 1, "PB", "PB", "VIN"),
         ("p", 1, 0.4, 1, "PB", "EN_I", "VIN"),
         ("tap", "VIN")]
    y = b.row(p, y + 2.0, sd=["VIN", "PB"], gates=["PB", "EN_I"], well="VIN")
    xl = min(r[0] for r in b.rows_x)
    order = ["GND", "IBIAS", "PB", "EN_I", "START", "FB_LOW", "VIN"]
    sp = {k: xl - 1.5 - i * BK_SPINE for i, k in enumerate(order)}
    b.wire(sp, {k: "top" for k in sp}, y + 1.5, -1.0)
    return bk_finish(b)


def draw_enable_ss(ly):
    b = BkBlock(ly, "enable_ss")
    # logic: EN buffer for the bias, the release flag's inverter, the NAND of EN and READY, and the
    # enable stages; then the output clamp and the soft-start switches
    n = [("tap", "GND"),
         ("n", 1, 0.45, 1, "ENB", "EN", "GND"),
         ("n", 1, 0.45, 1, "BIAS_EN", "ENB", "GND"),
         ("n", 1, 0.45, 1, "READY", "NREADY", "GND"),
         ("n", 2, 0.45, 1, "OFF", "EN", "STACK"),
         ("n", 2, 0.45, 1, "STACK", "READY", "GND"),
         ("n", 2, 0.45, 1, "EN_I", "OFF", "GND"),
         ("n", 1, 0.45, 1, "DISCHARGE", "EN_I", "GND"),
         ("tap", "GND"),
         ("n", 10, 0.45, 1, "VOUT", "CLAMP", "GND"),
         ("n", 2, 0.45, 1, "BOTTOM", "EN_I", "GND"),
         ("n", 2, 0.45, 1, "REFF", "DISCHARGE", "BOTTOM"),
         ("tap", "GND")]
    y = b.row(n, 0.0, sd=["GND", "ENB", "BIAS_EN", "READY", "OFF", "STACK", "EN_I", "DISCHARGE",
                          "VOUT", "BOTTOM", "REFF"],
              gates=["EN", "ENB", "NREADY", "READY", "OFF", "EN_I", "CLAMP", "DISCHARGE"])
    # the release comparator's diode and copy, the output clamp's detector and latch; a tie at
    # both ends of the 36 um PREF leg keeps all of it within LU.b's 20 um of one
    m = [("tap", "GND"),
         ("n", 1, 4, 1, "READY_I", "READY_I", "GND"),
         ("n", 1, 4, 1, "NREADY", "READY_I", "GND"),
         ("tap", "GND"),
         ("n", 0.5, 32, 1, "DETECT", "IBIAS", "GND"),
         ("tap", "GND"),
         ("n", 2, 36, 1, "PREF_LEG", "IBIAS", "GND"),
         ("tap", "GND"),
         ("n", 1, 0.45, 1, "PREF", "BIAS_EN", "PREF_LEG"),
         ("n", 1, 0.45, 1, "DONE_N", "DETECT", "GND"),
         ("n", 1, 0.45, 1, "DONE", "DONE_N", "GND"),
         ("n", 1, 0.45, 1, "CLAMP", "DONE", "GND"),
         ("n", 1, 4, 1, "DONE_N", "DONE", "GND"),
         ("tap", "GND")]
    y = b.row(m, y + 2.0, sd=["GND", "READY_I", "NREADY", "DETECT", "PREF_LEG", "PREF", "DONE_N",
                              "DONE", "CLAMP"],
              gates=["READY_I", "IBIAS", "BIAS_EN", "DETECT", "DONE_N", "DONE"])
    # ties between the groups keep every P+ area within LU.a's 20 um of an ntap
    p = [("tap", "VIN"),
         ("p", 2, 0.4, 1, "ENB", "EN", "VIN"),
         ("p", 2, 0.4, 1, "BIAS_EN", "ENB", "VIN"),
         ("tap", "VIN"),
         ("p", 1, 8, 1, "NREADY", "PREF", "VIN"),
         ("tap", "VIN"),
         ("p", 2, 4, 1, "PREF", "PREF", "VIN"),
         ("tap", "VIN"),
         ("p", 1, 8, 1, "REF2", "PREF", "VIN"),
         ("tap", "VIN"),
         ("p", 1, 0.4, 1, "NREADY", "READY", "REF2"),
         ("p", 2, 0.4, 1, "NREADY", "BIAS_EN", "VIN"),
         ("p", 2, 0.4, 1, "READY", "NREADY", "VIN"),
         ("p", 2, 0.4, 1, "OFF", "EN", "VIN"),
         ("p", 2, 0.4, 1, "OFF", "READY", "VIN"),
         ("tap", "VIN"),
         ("p", 4, 0.4, 1, "EN_I", "OFF", "VIN"),
         ("p", 2, 0.4, 1, "DISCHARGE", "EN_I", "VIN"),
         ("p", 8, 0.4, 1, "GATE", "EN_I", "VIN"),
         ("p", 10, 0.4, 1, "DETECT", "GATE", "VIN"),
         ("p", 1, 0.4, 1, "DONE_N", "EN_I", "VIN"),
         ("p", 2, 0.4, 1, "DONE", "DONE_N", "VIN"),
         ("p", 2, 0.4, 1, "CLAMP", "DONE", "VIN"),
         ("tap", "VIN")]
    y = b.row(p, y + 2.0, sd=["VIN", "ENB", "BIAS_EN", "NREADY", "PREF", "REF2", "READY", "OFF",
                              "EN_I", "DISCHARGE", "GATE", "DETECT", "DONE_N", "DONE", "CLAMP"],
              gates=["EN", "ENB", "PREF", "READY", "BIAS_EN", "NREADY", "OFF", "EN_I", "GATE",
                     "DONE_N", "DONE"], well="VIN")
    xl = min(r[0] for r in b.rows_x)
    xr = max(r[1] for r in b.rows_x)
    left = ["GND", "VIN", "EN", "ENB", "BIAS_EN", "READY", "NREADY", "OFF", "DETECT", "DONE_N",
            "DONE", "CLAMP", "PREF", "GATE"]
    right = ["READY_I", "IBIAS", "EN_I", "DISCHARGE", "VOUT", "BOTTOM", "REFF"]
    sp = {k: xl - 1.5 - i * BK_SPINE for i, k in enumerate(left)}
    sp.update({k: xr + 1.5 + i * BK_SPINE for i, k in enumerate(right)})
    # soft-start capacitor over the rows' upper right end, wired out of its right side short of
    # the spines: its Metal5 and TopMetal1 stand over devices that use Metal1 and Metal2 only.
    # Its two tracks cross the rows at heights where no row's track runs
    size = 40
    m5_size = size + 1.2
    cx, cy = xr - 4.2 - m5_size, y - m5_size
    free = cap_heights(b, cy + 2.0, cy + m5_size - 2.0)
    m5 = bk_cap(b, size, cx, cy, "REFF", "BOTTOM", free[-1], free[0], "right")
    # the soft-start resistor stands in the rppd array under the channel, beside the retention
    # strings that it matches (draw_strings)
    ports = {"GND": "bottom", "VIN": "bottom", "EN": "bottom", "GATE": "bottom", "EN_I": "bottom",
             "REFF": "bottom", "BIAS_EN": "bottom", "IBIAS": "bottom", "READY_I": "bottom",
             "VOUT": "bottom", "DONE_N": "bottom"}
    b.wire(sp, ports, max(y, m5[3]) + 1.0, -1.5)
    return bk_finish(b)


def draw_hm_ota(ly):
    b = BkBlock(ly, "hm_ota")
    unit = {"R": ("NREF", "NREF"), "D": ("NFB", "NFB"), "S": ("NFB", "NREF"),
            "P": ("OUT", "NFB"), "U": ("NUP", "NREF"), "C": ("X", "NREF"), "L": ("FB_LOW", "NREF"),
            "X": ("GND", "GND")}
    # one row of the 4 um / 2 um units: R REF load, D FB diode, S split, P pull-down, U NUP sink,
    # C xmn_cmp, L xmn_low, X dummy (all on GND), | ptap. Mirror-symmetric about the FB diode but
    # for the third split unit, which faces the comparator unit, and the dummy that faces the FB-low
    # unit beside it; the ties stand at symmetric places
    order = "X P U P P | R U P R X S S | D | S C L R P U R | P P U P X"
    a = []
    for ch in order.split():
        if ch == "|":
            a.append(("tap", "GND"))
        else:
            dn, gn = unit[ch]
            a.append(("n", 4, 2, 1, dn, gn, "GND"))
    a = [("tap", "GND")] + a + [("tap", "GND")]
    y = b.row(a, 0.0, sd=["GND", "NREF", "NFB", "OUT", "NUP", "X", "FB_LOW"],
              gates=["NREF", "NFB", "GND"])
    tail = ("p", 4, 4, 1, "TAIL", "PB", "VIN")
    up = ("p", 4, 4, 1, "OUT", "NUP", "VIN")
    # the power-up replica's tail unit among the tail units, the FB-low comparator's PMOS beside the
    # release comparator's, between ties that keep the row within LU.a's 20 um of an ntap; the
    # release boost's hold-off switch between its source and its switch
    c = [("tap", "VIN"),
         ("p", 12, 1, 1, "BSRC", "PB", "VIN"),
         ("p", 4, 0.4, 1, "BOFF", "BOOST_OFF", "BSRC"),
         ("p", 4, 0.4, 1, "OUT", "X", "BOFF"),
         ("tap", "VIN"),
         tail, tail,
         ("tap", "VIN"),
         ("p", 3, 4, 1, "X", "PB", "VIN"),
         ("p", 1, 4, 1, "FB_LOW", "PB", "VIN"),
         ("tap", "VIN"),
         tail, tail,
         ("p", 2, 4, 1, "READYTAIL", "PB", "VIN"),
         ("tap", "VIN"),
         up, ("p", 4, 4, 1, "NUP", "NUP", "VIN"), up,
         ("tap", "VIN")]
    y = b.row(c, y + 2.0, sd=["VIN", "TAIL", "NUP", "OUT", "X", "BSRC", "BOFF", "READYTAIL",
                              "FB_LOW"],
              gates=["PB", "NUP", "X", "BOOST_OFF"], well="VIN")
    # the load boost's sense diode, eight units, with its two copies onto PB in the middle; the
    # supply-ramp feed-forward's diode and its two copies onto NUP beyond (its capacitor stands over
    # the pass device)
    sense = ("n", 2, 4, 1, "SENSE", "SENSE", "GND")
    boost = ("n", 1, 4, 1, "PB", "SENSE", "GND")
    ff = ("n", 6, 1, 6, "NUP", "FFN", "GND")
    r = [("tap", "GND"), sense, sense, sense, sense, boost, ("tap", "GND"), boost, sense, sense,
         sense, sense, ("tap", "GND"), ff, ("n", 1, 1, 1, "FFN", "FFN", "GND"), ff, ("tap", "GND")]
    y = b.row(r, y + 2.0, sd=["GND", "SENSE", "PB", "FFN", "NUP"], gates=["SENSE", "FFN"])
    dm = ("p", 10, 1, 1, "TAIL", "TAIL", "TAIL")
    pa = ("p", 20, 1, 2, "NREF", "REF", "TAIL")
    pb = ("p", 20, 1, 2, "NFB", "FB", "TAIL")
    # the power-up replica's pair unit beside the pair, in a well of its own on its source
    dd = [("tap", "TAIL"), dm, pa, pb, pb, pa, dm, ("tap", "TAIL"), ("split", 3.0),
          ("tap", "READYTAIL"), ("p", 2.5, 1, 1, "READY_I", "VREF", "READYTAIL"),
          ("tap", "READYTAIL")]
    y = b.row(dd, y + 2.5, sd=["TAIL", "NREF", "NFB", "READYTAIL", "READY_I"],
              gates=["REF", "FB", "TAIL", "VREF"], well="TAIL")
    xl = min(r[0] for r in b.rows_x)
    xr = max(r[1] for r in b.rows_x)
    # NFB's spine on the right, the side that faces wake_detector
    left = ["GND", "NREF", "TAIL", "REF", "FB", "BOOST_OFF"]
    right = ["VIN", "SENSE", "OUT", "NUP", "X", "FB_LOW", "PB", "READYTAIL", "VREF", "READY_I",
             "FFN", "NFB"]
    sp = {k: xl - 1.5 - i * BK_SPINE for i, k in enumerate(left)}
    sp.update({k: xr + 1.5 + i * BK_SPINE for i, k in enumerate(right)})
    ports = {"GND": "bottom", "OUT": "bottom", "PB": "bottom", "VIN": "top", "REF": "top",
             "FB": "top", "VREF": "top", "READY_I": "top", "SENSE": "top", "NFB": "top",
             "FB_LOW": "top", "BOOST_OFF": "top", "FFN": "top"}
    b.wire(sp, ports, y + 1.5, -1.5)
    return bk_finish(b)


def cap_heights(b, y1, y2):
    """Heights between y1 and y2 that lie more than 1.2 um from every track of the block so far: a
    cap's two tracks cross the rows there."""
    used = [t[1] for t in b.tracks]
    return [v / 10.0 for v in range(int(y1 * 10) + 1, int(y2 * 10))
            if all(abs(v / 10.0 - u) > 1.2 for u in used)]


def draw_wake_detector(ly):
    b = BkBlock(ly, "wake_detector")
    # the stack, detector, sink and cancel units in two rows, each unit the bias mirror's NMOS
    # unit: xmn_stack0 over the sink (both diodes), xmn_stack1 over the detector, whose gate it
    # shares, a cancel unit at the left of each row
    unit = lambda d, g, s: ("n", 2, 4, 1, d, g, s)
    n = [("tap", "GND"),
         unit("NFB", "VB0", "GND"),
         unit("SRC", "SRC", "GND"),
         unit("DET", "VB1", "SRC"),
         ("tap", "GND")]
    y = b.row(n, 0.0, sd=["GND", "NFB", "DET", "SRC"], gates=["VB0", "VB1", "SRC"])
    n = [("tap", "GND"),
         unit("NFB", "VB0", "GND"),
         unit("VB0", "VB0", "GND"),
         unit("VB1", "VB1", "VB0"),
         ("tap", "GND")]
    y = b.row(n, y + 2.0, sd=["GND", "NFB", "VB0", "VB1"], gates=["VB0", "VB1"])
    # the bias leg's PMOS, then the PMOS diode between its two copies
    p = [("tap", "VIN"),
         ("p", 1, 4, 1, "VB1", "PB", "VIN"),
         ("tap", "VIN"),
         ("p", 2, 1, 1, "NFB", "DET", "VIN"),
         ("p", 2, 1, 1, "DET", "DET", "VIN"),
         ("p", 2, 1, 1, "NFB", "DET", "VIN"),
         ("tap", "VIN")]
    y = b.row(p, y + 2.0, sd=["VIN", "VB1", "NFB", "DET"], gates=["PB", "DET"], well="VIN")
    xl = min(r[0] for r in b.rows_x)
    left = ["GND", "VIN", "PB", "NFB", "VOUT", "VB0", "VB1", "DET", "SRC"]
    sp = {k: xl - 1.5 - i * BK_SPINE for i, k in enumerate(left)}
    # the sense capacitor over the rows and the spines, wired out of its right side short of the
    # rows' end: its Metal5 and TopMetal1 stand over devices and wires that use Metal1 and Metal2
    # only. Both its tracks run above the rows
    xr = max(r[1] for r in b.rows_x)
    size = 36
    m5_size = size + 1.2
    cx, cy = xr - 4.2 - m5_size, 0.0
    free = cap_heights(b, y + 0.5, cy + m5_size - 2.0)
    bk_cap(b, size, cx, cy, "VOUT", "SRC", free[-1], free[0], "right")
    ports = {k: "top" for k in ("GND", "VIN", "PB", "NFB", "VOUT")}
    b.wire(sp, ports, max(y, cy + m5_size) + 1.5, -1.0)
    return bk_finish(b)


def draw_tracking_rz(ly):
    b = BkBlock(ly, "tracking_rz")
    n = [("tap", "GND"), ("n", 2, 4, 1, "RZG", "SENSE", "GND"), ("tap", "GND")]
    y = b.row(n, 0.0, sd=["GND", "RZG"], gates=["SENSE"])
    # the triode device's well on VOUT, as its source and the diode's are
    p = [("tap", "VOUT"),
         ("p", 4, 0.4, 1, "RZG", "RZG", "VOUT"),
         ("p", 48, 0.4, 8, "CC_ZERO", "RZG", "VOUT"),
         ("tap", "VOUT")]
    y = b.row(p, y + 2.0, sd=["VOUT", "RZG", "CC_ZERO"], gates=["RZG"], well="VOUT")
    xl = min(r[0] for r in b.rows_x)
    left = ["GND", "SENSE", "RZG", "VOUT", "CC_ZERO"]
    sp = {k: xl - 1.5 - i * BK_SPINE for i, k in enumerate(left)}
    b.wire(sp, {"GND": "top", "SENSE": "top", "VOUT": "top", "CC_ZERO": "top"}, y + 1.5, -1.0)
    return bk_finish(b)


def draw_ret_level(ly):
    """ret_level's transistors and its join timer's capacitor. Its shunt and precharge strings stand
    in the rppd array under the channel with the soft-start string that they match, its ramp
    capacitor over the channel (draw_core); SH0, PRE2 and XT reach them on tracks of their own."""
    b = BkBlock(ly, "ret_level")
    # one NMOS row: the inverter of EN_I, the level shifter's NMOS and the buffers; the switches of
    # the strings and of the ramp capacitor; the join timer's stack, its 32 um sink between two ties
    # (LU.b's 20 um from one), and the latch's NMOS. The select's nets run to spines on the left,
    # the timer's to spines on the right, so each of the timer's tracks shares a height with one of
    # the select's
    n = [("tap", "GND"),
         ("n", 1, 0.45, 1, "OFF_R", "EN_I", "GND"),
         ("n", 2, 0.45, 1, "B", "OFF_R", "GND"),
         ("n", 4, 0.45, 1, "A", "RET", "GND"),
         ("n", 4, 0.45, 1, "B", "VOUT", "RET"),
         ("n", 1, 0.45, 1, "RET_HB", "B", "GND"),
         ("n", 1, 0.45, 1, "RET_H", "RET_HB", "GND"),
         ("tap", "GND"),
         ("n", 1, 0.45, 1, "REFF", "RET_H", "SH0"),
         ("n", 4, 0.45, 1, "PRE2", "RET_HB", "XT"),
         ("n", 1, 0.45, 1, "XT", "RET_H", "XJ"),
         ("n", 1, 0.45, 1, "XJ", "JOIN", "REFF"),
         ("n", 1, 0.45, 1, "TD", "RET_HB", "TD1"),
         ("n", 1, 0.45, 1, "TD1", "EN_I", "TD2"),
         ("tap", "GND"),
         ("n", 0.5, 32, 1, "TD2", "IBIAS", "GND"),
         ("tap", "GND"),
         ("n", 2, 0.45, 1, "JOIN", "TD", "JN"),
         ("n", 2, 0.45, 1, "JN", "JOIN_B", "GND"),
         ("n", 2, 0.45, 1, "JOIN_B", "EN_I", "JBN"),
         ("n", 2, 0.45, 1, "JBN", "JOIN", "GND"),
         ("tap", "GND")]
    y = b.row(n, 0.0, sd=["GND", ("OFF_R", "XJ", "TD"), ("B", "TD1"), ("A", "TD2"), ("RET", "JOIN"),
                          ("RET_HB", "JN"), ("RET_H", "JOIN_B"), ("SH0", "JBN"), "REFF", "XT",
                          "PRE2"],
              gates=["EN_I", ("OFF_R", "IBIAS"), ("RET", "TD"), ("VOUT", "JOIN_B"), ("B", "JOIN"),
                     "RET_HB", "RET_H"])
    # the inverter's PMOS, the latch's two long PMOS, the buffers'; the timer's two pull-ups and the
    # latch's PMOS
    p = [("tap", "VIN"),
         ("p", 2, 0.4, 1, "OFF_R", "EN_I", "VIN"),
         ("p", 1, 8, 1, "A", "B", "VIN"),
         ("p", 1, 8, 1, "B", "A", "VIN"),
         ("p", 2, 0.4, 1, "RET_HB", "B", "VIN"),
         ("p", 2, 0.4, 1, "RET_H", "RET_HB", "VIN"),
         ("tap", "VIN"),
         ("p", 1, 0.4, 1, "TD", "EN_I", "VIN"),
         ("p", 1, 0.4, 1, "TD", "RET_HB", "VIN"),
         ("p", 2, 0.4, 1, "JOIN", "TD", "VIN"),
         ("p", 2, 0.4, 1, "JOIN", "JOIN_B", "VIN"),
         ("p", 2, 0.4, 1, "JOIN_B", "EN_I", "VIN"),
         ("p", 2, 0.4, 1, "JOIN_B", "JOIN", "VIN"),
         ("tap", "VIN")]
    y = b.row(p, y + 2.0, sd=["VIN", ("OFF_R", "TD"), ("A", "JOIN"), ("B", "JOIN_B"), "RET_HB",
                              "RET_H"],
              gates=["EN_I", ("B", "TD"), ("A", "JOIN_B"), ("RET_HB", "JOIN")], well="VIN")
    xl = min(r[0] for r in b.rows_x)
    xr = max(r[1] for r in b.rows_x)
    # the ports' spines on the left, where their columns rise to the channel, REFF's at the far end
    # away from the logic, the select's inner nets nearest the rows; the timer's nets and IBIAS on
    # the right. RET_HB, a port in the netlist, gets no pin: no other block uses it, and LVS
    # flattens the core
    left = ["OFF_R", "B", "A", "RET_HB", "GND", "VIN", "VOUT", "RET", "EN_I", "RET_H", "XT", "PRE2",
            "SH0", "REFF"]
    right = ["TD", "JOIN", "JOIN_B", "IBIAS"]
    sp = {k: xl - 1.5 - i * BK_SPINE for i, k in enumerate(left)}
    sp.update({k: xr + 1.5 + i * BK_SPINE for i, k in enumerate(right)})
    # the timer's capacitor over the NMOS row's right end, wired out of its right side short of the
    # spines: its Metal5 and TopMetal1 stand over devices that use Metal1 and Metal2 only. Its two
    # tracks run along the row at heights where no row's track runs
    size = 14
    m5_size = size + 1.2
    cx, cy = xr - 4.2 - m5_size, b.cell.dbbox().bottom
    free = cap_heights(b, cy + 2.0, cy + m5_size - 2.0)
    bk_cap(b, size, cx, cy, "TD", "GND", free[-1], free[0], "right")
    ports = ["GND", "VIN", "VOUT", "RET", "EN_I", "RET_H", "XT", "PRE2", "SH0", "REFF", "IBIAS"]
    b.wire(sp, {k: "top" for k in ports}, y + 1.5, -1.0)
    return bk_finish(b)


# ---- leaf blocks: end


# ---------------------------------------------------------------------------------------------
# the top cell
CC_PITCH = 67.4  # cmim units: MIM 65.8 um, 1.6 um apart (MIM.b), top plates 1.88 um (TM1.b)
# NFB between PB and SENSE, both bias nodes, away from REFF and the feedback tracks; the
# retention strings' switch nodes and the ramp capacitor's top plate beside REFF, which they join in
# retention; RET and RET_H among the logic
TRACK_ORDER = ["GATE", "VOUT", "CC_ZERO", "FB_DIV", "FB_AMP", "REFF", "SH0", "PRE2", "XT",
               "PB", "NFB", "SENSE", "FB_LOW", "READY_I", "DONE_N", "BIAS_EN", "EN_I", "RET_H",
               "RET", "EN", "VREF", "IBIAS", "GND", "FFN", "VIN"]
# 0.6 um a track, 0.5 um apart; VIN and VOUT carry the load current
TRACK_WIDTH = {"VIN": 2.0, "GND": 1.0, "VOUT": 2.0}
TRACK_SPACE = 0.5
PORTS = ["VIN", "VOUT", "GND", "EN", "VREF", "IBIAS", "RET", "FB_DIV", "FB_AMP"]
BLOCK_NETS = {
    "xbias": ("bias_mirror", {"VIN": "VIN", "GND": "GND", "IBIAS": "IBIAS", "EN_I": "BIAS_EN",
                              "START": "DONE_N", "FB_LOW": "FB_LOW", "PB": "PB"}),
    "xenable": ("enable_ss", {"VIN": "VIN", "GND": "GND", "EN": "EN", "REFF": "REFF",
                              "GATE": "GATE", "EN_I": "EN_I", "BIAS_EN": "BIAS_EN", "IBIAS": "IBIAS",
                              "READY_I": "READY_I", "VOUT": "VOUT", "DONE_N": "DONE_N"}),
    "xret": ("ret_level", {"VIN": "VIN", "GND": "GND", "VOUT": "VOUT", "RET": "RET", "EN_I": "EN_I",
                           "RET_H": "RET_H", "REFF": "REFF", "SH0": "SH0", "PRE2": "PRE2",
                           "XT": "XT", "IBIAS": "IBIAS"}),
    "xota": ("hm_ota", {"VIN": "VIN", "GND": "GND", "REF": "REFF", "FB": "FB_AMP", "OUT": "GATE",
                        "PB": "PB", "SENSE": "SENSE", "VREF": "VREF", "READY_I": "READY_I",
                        "NFB": "NFB", "FB_LOW": "FB_LOW", "BOOST_OFF": "RET_H", "FFN": "FFN"}),
    "xwake": ("wake_detector", {"VIN": "VIN", "GND": "GND", "VOUT": "VOUT", "PB": "PB",
                                "NFB": "NFB"}),
    "xdivider": ("fb_divider", {"VOUT": "VOUT", "FB": "FB_DIV", "GND": "GND"}),
    "xtrack": ("tracking_rz", {"VOUT": "VOUT", "CC_ZERO": "CC_ZERO", "SENSE": "SENSE", "GND": "GND"}),
}
DRAW = {"bias_mirror": draw_bias_mirror, "enable_ss": draw_enable_ss, "hm_ota": draw_hm_ota,
        "wake_detector": draw_wake_detector, "fb_divider": draw_fb_divider,
        "tracking_rz": draw_tracking_rz, "ret_level": draw_ret_level}
BLOCK_GAP = 4.0
# how many block pins a net has; VIN, VOUT, GATE and SENSE reach the pass device as well, CC_ZERO
# Rz, VREF, REFF, GND, SH0 and PRE2 the rppd array, XT the ramp capacitor, FFN the feed-forward
# capacitor
NET_USES = {n: sum(list(m.values()).count(n) for _, m in BLOCK_NETS.values()) for n in TRACK_ORDER}
for n in ("VIN", "VOUT", "GATE", "SENSE", "CC_ZERO", "VREF", "REFF", "GND", "SH0", "PRE2", "XT",
          "FFN"):
    NET_USES[n] += 1
# the pass device's columns to its tracks, 2 um wide, at these fractions of its row: VOUT and VIN
# in turn, clear of the sense finger's pin
PASS_COLUMNS = [(k / 16.0, "VOUT" if (k // 2) % 2 == 0 else "VIN") for k in range(1, 16, 2)]
PASS_COLUMN_W = 2.0


# every Metal4 column drawn so far, with its net: the upper and the lower row reach the same
# channel, so a column of one may not meet a column of the other
COLUMNS = []


class ColumnClash(RuntimeError):
    pass


def clash(col, net=None):
    """The net of a column drawn so far that comes within 0.3 um of `col` and is not on `net`
    (with no net given, of any net), or that is on `net` and overlaps it off its own x span (both
    end on the net's track, where their Via3 arrays would overlap out of step), or None."""
    for other, other_net in COLUMNS:
        if other.enlarged(0.3, 0.3).overlaps(col) and other_net != net:
            return other_net
        if other_net == net and other.overlaps(col) and (other.left, other.right) != (col.left, col.right):
            return other_net
    return None


def claim(col, net):
    """Check a column against every column drawn so far, then record it."""
    other = clash(col, net)
    if other is not None:
        raise ColumnClash("a column of %s meets a column of %s" % (net, other))
    COLUMNS.append((col, net))


def block_columns(cell, trans, tracks, nets):
    """The Metal4 column of each pin of the block placed with `trans`: (name, pin box, column box),
    checked against the block's own Metal3 and Metal4 and against every column already drawn.
    The pins of ports that no other part uses, on the block's far side from the channel, come back
    apart, to be labelled where they are."""
    pins = read_pins(cell)
    bb = cell.dbbox().transformed(trans)
    y_ch = (tracks[TRACK_ORDER[0]][1] + tracks[TRACK_ORDER[-1]][0]) / 2
    labelled = []
    for name in list(pins):
        p = pins[name].transformed(trans)
        far = (p.center().y - bb.center().y) * (y_ch - bb.center().y) < 0
        if far and nets[name] in PORTS and NET_USES[nets[name]] == 1:
            labelled.append((name, p))
            del pins[name]
    block_m3m4 = [(m, b.transformed(trans)) for m in ("Metal3", "Metal4") for b in shapes_of(cell, m)]
    columns = []
    for name, p in sorted(pins.items(), key=lambda kv: kv[1].center().x):
        net = nets[name]
        p = p.transformed(trans)
        px = p.center().x
        near = [c for c in columns if abs(c[1].center().x - px) < 1.4 - 1e-6]
        if near:
            raise RuntimeError("%s: pins %s and %s are closer than 1.4 um" % (cell.name, name, near[0][0]))
        ty1, ty2 = tracks[net]
        col = pya.DBox(px - 0.5, min(p.bottom, ty1), px + 0.5, max(p.top, ty2))
        for m, b in block_m3m4:
            if b.overlaps(col.enlarged(0.3, 0.3)) or b.touches(col.enlarged(0.3, 0.3)):
                raise RuntimeError("%s: the column of %s meets the block's %s" % (cell.name, name, m))
        other = clash(col, net)
        if other is not None:
            raise ColumnClash("%s: the column of %s meets a column of %s" % (cell.name, name, other))
        columns.append((name, p, col))
    return columns, labelled


def route_block(top, cell, trans, tracks, nets):
    """Each pin of the block placed with `trans` runs straight up or down on a Metal4 column,
    1 um wide at its own x, to its net's track, with a Via2 onto the pin and a Via3 at each end.
    The pin of a port that no other part uses, on the block's far side from the channel, is
    labelled where it is instead. Returns the columns used as ((x1, x2), net)."""
    columns, labelled = block_columns(cell, trans, tracks, nets)
    for name, p in labelled:
        vias(top, "Via2", p.left, p.bottom, p.right, p.top)
        pin(top, "Metal3", nets[name], p.left, p.bottom, p.right, p.top)
    for name, p, col in columns:
        net = nets[name]
        ty1, ty2 = tracks[net]
        px = col.center().x
        claim(col, net)
        vias(top, "Via2", p.left, p.bottom, p.right, p.top)
        stack(top, "Metal3", "Metal4", p.left, p.bottom, p.right, p.top)
        rect(top, "Metal4", col.left, col.bottom, col.right, col.top)
        vias(top, "Via3", px - 0.5, ty1, px + 0.5, ty2)
    return [((col.left, col.right), nets[name]) for name, _, col in columns]


def drop(top, net, x1, x2, y1, y2, tracks):
    """A Metal4 column from x1 to x2 and from y1 (on a part's own metal) to its net's track, with
    a Via3 array onto the track. Returns its span (x1, x2)."""
    ty1, ty2 = tracks[net]
    col = pya.DBox(x1, min(y1, ty1), x2, max(y2, ty2))
    claim(col, net)
    rect(top, "Metal4", col.left, col.bottom, col.right, col.top)
    vias(top, "Via3", x1, ty1, x2, ty2)
    return (x1, x2)


def place_block(top, c, x, y_edge, upper, mirror, tracks, nets):
    """Place block cell `c` with its left edge at x, its lower edge at y_edge (upper row) or its
    upper edge there (lower row), mirrored in y if asked, stepping it right until none of its
    columns meets one already drawn; route it. Returns (bbox, columns)."""
    bb = c.dbbox()
    if mirror:
        dyb = y_edge + bb.top if upper else y_edge + bb.bottom
        trans = pya.DTrans(pya.DTrans.M0, pya.DVector(g(x - bb.left), g(dyb)))
    else:
        dyb = y_edge - bb.bottom if upper else y_edge - bb.top
        trans = pya.DTrans(pya.DVector(g(x - bb.left), g(dyb)))
    for _ in range(80):
        try:
            block_columns(c, trans, tracks, nets)
            break
        except ColumnClash:
            trans = pya.DTrans(pya.DVector(0.7, 0)) * trans
    else:
        raise RuntimeError("%s: no place without a column clash" % c.name)
    top.insert(pya.DCellInstArray(c.cell_index(), trans))
    routed = route_block(top, c, trans, tracks, nets)
    # the block's own Metal4 (a capacitor's via stacks) stands in the way of later columns
    for b in shapes_of(c, "Metal4"):
        COLUMNS.append((b.transformed(trans), c.name))
    return bb.transformed(trans), routed


# the rppd array under the channel: the soft-start string (enable_ss, 8 units from VREF to REFF),
# ret_level's shunt (26 units and the 0.4 unit, SH0 to GND) and its precharge string (2 units,
# VREF to PRE2), all of the unit w = 0.5 um l = 120 um, so that REFF's ratio in retention holds by
# matching. Two columns of bars turned to lie along x, side by side, 20 rows at 1.6 um: in every row
# the two bars are in series, joined across the gap between the columns, and the rows of a string
# are joined at the outer ends in turn. From the bottom: two dummies, the precharge string, six rows
# of the shunt, the soft-start string in the four middle rows, seven rows of the shunt, and a dummy
# beside the 0.4 unit; the shunt's two groups put its centre within a row of the soft-start
# string's. The dummies lie on GND. The channel's Metal3 tracks run over the array; its ends reach
# their tracks on Metal2 lanes beyond the outer ends and in the gap.
STR_PITCH = 1.6
STR_ROWS = 20
STR_GAP = 1.0       # between the columns' SalBlock (Sal.b 0.42 um)
STR_LANE = 0.9      # Metal2 lanes, 0.4 um wide
STR_MARGIN = 1.0    # to the blocks above and below
# the rows of each string, first to last; a string enters its first row at the left end
STR_SOFT = [8, 9, 10, 11]
STR_SHUNT = [[2, 3, 4, 5, 6, 7], [12, 13, 14, 15, 16, 17, 18]]
# the lanes: side ("L" left of the left column, "R" right of the right one, "M" in the gap), net
# (None: a jump between two rows of the shunt), rows met
STR_LANES = [("L", None, [7, 12]), ("L", "SH0", [2]), ("L", "VREF", [1, 8]), ("L", "REFF", [11]),
             ("L", "GND", [0, 19]), ("R", "PRE2", [1]), ("R", "GND", [0]), ("M", "GND", [0, 19])]
RPPD_UNIT = {"w": "0.5u", "l": "120u", "b": 0}
RPPD_SHORT = {"w": "0.5u", "l": "48u", "b": 0}


def strings_size(ly):
    """Width and height of the rppd array's bars (without its lanes)."""
    bar = pcell(ly, "rppd", **RPPD_UNIT).dbbox()
    return 2 * bar.height() + STR_GAP, (STR_ROWS - 1) * STR_PITCH + bar.width()


def draw_strings(top, x0, y0, tracks, columns):
    """The rppd array with the lower left corner of its bars at (x0, y0), under the channel; its
    lanes reach the tracks with a Via2 each. Returns its box."""
    ly = top.layout()
    length = pcell(ly, "rppd", **RPPD_UNIT).dbbox().height()
    xr = x0 + length + STR_GAP
    heads = {}      # (end, row) -> Metal1 head: "L", "ML" (the left bar's ends), "MR", "R"

    def bar(params, x, r, ends):
        m = sorted(bk_place(top, "rppd", params, x, y0 + r * STR_PITCH, 1)["m1"])
        heads[(ends[0], r)], heads[(ends[1], r)] = m[0], m[-1]

    top_row = STR_ROWS - 1
    for r in range(STR_ROWS):
        bar(RPPD_UNIT, x0, r, ("L", "ML"))
        if r < top_row:
            bar(RPPD_UNIT, xr, r, ("MR", "R"))
    # the 0.4 unit at the right end of the top row; its left end lies on GND along the row
    short = pcell(ly, "rppd", **RPPD_SHORT).dbbox().height()
    bar(RPPD_SHORT, xr + length - short, top_row, ("MR", "R"))

    def join(a, b):
        """Metal1 over two heads: one above the other at an outer end, or across the gap."""
        ha, hb = heads[a], heads[b]
        rect(top, "Metal1", min(ha[0], hb[0]), min(ha[1], hb[1]), max(ha[2], hb[2]),
             max(ha[3], hb[3]))

    for r in range(STR_ROWS):
        join(("ML", r), ("MR", r))
    for rows in [STR_SOFT] + STR_SHUNT:
        for k in range(len(rows) - 1):
            end = "R" if k % 2 == 0 else "L"
            join((end, rows[k]), (end, rows[k + 1]))
    join(("R", STR_SHUNT[-1][-1]), ("R", top_row))     # into the 0.4 unit
    # lanes: Metal1 from each head out to its lane, a Via1 there, the lane on Metal2 up or down to
    # its net's track and a Via2 onto it
    count = {"L": 0, "R": 0}
    for side, net, rows in STR_LANES:
        if side == "M":
            x = x0 + length + STR_GAP / 2
        elif side == "L":
            x = heads[("L", 0)][0] - 1.0 - count["L"] * STR_LANE
        else:
            x = heads[("R", 0)][2] + 1.0 + count["R"] * STR_LANE
        if side in count:
            count[side] += 1
        ys = []
        for r in rows:
            hd = heads[(side if side != "M" else "ML", r)]
            yc = (hd[1] + hd[3]) / 2
            if side == "L":
                rect(top, "Metal1", x - 0.2, yc - 0.15, hd[2], yc + 0.15)
            elif side == "R":
                rect(top, "Metal1", hd[0], yc - 0.15, x + 0.2, yc + 0.15)
            bk_via(top, x, yc)
            ys.append(yc)
        if net is not None:
            ty1, ty2 = tracks[net]
            yt = (ty1 + ty2) / 2
            rect(top, "Via2", x - 0.095, yt - 0.095, x + 0.095, yt + 0.095)
            columns[net].append((x - 0.2, x + 0.2))
            ys.append(yt)
        rect(top, "Metal2", x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)
    return pya.DBox(x0, y0, xr + length, y0 + (STR_ROWS - 1) * STR_PITCH + 0.9)


# ret_level's ramp capacitor: four cmim units of 40 um, 1.6 um apart as the Cc's
RAMP = 40.0
RAMP_PITCH = RAMP + 1.6


def draw_ramp(top, x0, y0, tracks, columns):
    """The ramp capacitor with the lower left corner of its Metal5 at (x0, y0): three units in a
    row over the channel and the channel side of enable_ss, the fourth over the third, over the
    channel and bias_mirror. Bottom plates (GND) on one Metal5, top plates (XT) bridged on
    TopMetal1. GND leaves the Metal5 on a Via4 to a Metal4 column down to its track; XT leaves a top
    plate upwards on TopMetal1 to a Metal5 island past the row and drops from there. Each column
    takes the first place along the row where it meets no column drawn so far. Returns the
    capacitor's Metal5 boxes."""
    ly = top.layout()
    unit = pcell(ly, "cmim", w="%gu" % RAMP, l="%gu" % RAMP)
    mims = [(x0 + 0.6 + k * RAMP_PITCH, y0 + 0.6) for k in range(3)]
    mims.append((mims[2][0], y0 + 0.6 + RAMP_PITCH))
    for mx, my in mims:
        place(top, unit, mx, my)
    row = pya.DBox(x0, y0, mims[2][0] + RAMP + 0.6, y0 + RAMP + 1.2)
    col = pya.DBox(mims[2][0] - 0.6, y0, mims[2][0] + RAMP + 0.6, y0 + RAMP_PITCH + RAMP + 1.2)
    for b in (row, col):
        rect(top, "Metal5", b.left, b.bottom, b.right, b.top)
    for k in range(2):      # unit to unit along the row, and the third to the fourth
        (ax, ay), (bx, by) = mims[k], mims[k + 1]
        rect(top, "TopMetal1", ax + RAMP - 5.0, ay + 15.0, bx + 5.0, ay + 25.0)
    (ax, ay), (bx, by) = mims[2], mims[3]
    rect(top, "TopMetal1", ax + 15.0, ay + RAMP - 5.0, ax + 25.0, by + 5.0)

    def free_x(net, y1, y2, x_first, x_last):
        """The first x (a column's centre) from x_first to x_last whose 1 um column from y1 to y2
        and on to the net's track meets no column drawn so far."""
        ty1, ty2 = tracks[net]
        x = x_first
        while x <= x_last:
            if clash(pya.DBox(x - 0.5, min(y1, ty1), x + 0.5, max(y2, ty2)), net) is None:
                return x
            x += 0.7
        raise RuntimeError("ramp capacitor: no place for the %s column" % net)

    # GND: under the row, at the track's height if the track runs under it
    ty1, ty2 = tracks["GND"]
    yb = min(max((ty1 + ty2) / 2, row.bottom + 1.0), row.top - 1.0)
    xb = free_x("GND", yb - 0.5, yb + 0.5, row.left + 3.0, col.left - 3.0)
    vias(top, "Via4", xb - 0.5, yb - 0.5, xb + 0.5, yb + 0.5)
    columns["GND"].append(drop(top, "GND", xb - 0.5, xb + 0.5, yb - 0.5, yb + 0.5, tracks))
    # XT: the island 0.6 um over the row, off the first two units' top plates (the fourth unit
    # stands over the third)
    yi = row.top + 0.6
    xt = None
    for mx, my in mims[:2]:
        try:
            xt = free_x("XT", yi + 2.0, yi + 3.0, mx + 3.0, mx + RAMP - 3.0)
            break
        except RuntimeError:
            continue
    if xt is None:
        raise RuntimeError("ramp capacitor: no place for the XT column")
    my = mims[0][1]
    rect(top, "TopMetal1", xt - 0.82, my + RAMP - 2.0, xt + 0.82, yi + 1.64)
    rect(top, "TopVia1", xt - 0.21, yi + 0.61, xt + 0.21, yi + 1.03)
    rect(top, "Metal5", xt - 0.82, yi, xt + 0.82, yi + 3.0)
    vias(top, "Via4", xt - 0.5, yi + 2.0, xt + 0.5, yi + 3.0)
    columns["XT"].append(drop(top, "XT", xt - 0.5, xt + 0.5, yi + 2.0, yi + 3.0, tracks))
    return [row, col, pya.DBox(xt - 0.82, yi, xt + 0.82, yi + 3.0)]


# hm_ota's feed-forward capacitor, one cmim unit over the pass device
FF = 30.0


def draw_ff(top, px0, y_up, tracks, columns):
    """The feed-forward capacitor over the pass device, its Metal5 plate 1 um right of the pass
    device's first VIN column and its MIM 1.6 um over the device's lower edge. Its Metal5 plate (VIN)
    reaches over that column on a tab with a Via4 array; the top plate (FFN) leaves downwards on
    TopMetal1 to a Metal5 island 0.6 um under the plate, and drops from there on Metal4 to its track,
    at the first place along the plate where that column meets no column drawn so far. Returns the
    capacitor's Metal5 boxes."""
    ly = top.layout()
    row_w = PASS["row_w"]
    xv = next(px0 + frac * row_w for frac, net in PASS_COLUMNS if net == "VIN")
    mx, my = g(xv + PASS_COLUMN_W / 2 + 1.6), g(y_up + 1.6)
    place(top, pcell(ly, "cmim", w="%gu" % FF, l="%gu" % FF), mx, my)
    # the VIN tab: the plate's left edge out over the column, vias on the column alone
    tab = pya.DBox(xv - PASS_COLUMN_W / 2, my + 2.0, mx, my + FF - 2.0)
    rect(top, "Metal5", tab.left, tab.bottom, tab.right, tab.top)
    vias(top, "Via4", xv - PASS_COLUMN_W / 2, tab.bottom, xv + PASS_COLUMN_W / 2, tab.top)
    plate = pya.DBox(mx - 0.6, my - 0.6, mx + FF + 0.6, my + FF + 0.6)
    # FFN: the island under the plate, its column to the track
    yi = plate.bottom - 0.6
    ty1, ty2 = tracks["FFN"]
    xt = mx + 3.0
    while clash(pya.DBox(xt - 0.5, ty1, xt + 0.5, yi), "FFN") is not None:
        xt += 0.7
        if xt > mx + FF - 3.0:
            raise RuntimeError("feed-forward capacitor: no place for the FFN column")
    rect(top, "TopMetal1", xt - 0.82, yi - 1.64, xt + 0.82, my + 2.0)
    rect(top, "TopVia1", xt - 0.21, yi - 1.03, xt + 0.21, yi - 0.61)
    rect(top, "Metal5", xt - 0.82, yi - 3.0, xt + 0.82, yi)
    vias(top, "Via4", xt - 0.5, yi - 3.0, xt + 0.5, yi - 2.0)
    columns["FFN"].append(drop(top, "FFN", xt - 0.5, xt + 0.5, yi - 3.0, yi - 2.0, tracks))
    return [plate, tab, pya.DBox(xt - 0.82, yi - 3.0, xt + 0.82, yi)]


def draw_core(ly):
    """Floorplan (y up): a channel of Metal3 tracks, one a net, across the core, over the rppd
    array of the reference's strings; under it hm_ota (tracking_rz and Rz below it) and enable_ss,
    ret_level below both, pins rising; over it the pass device, fb_divider (turned), wake_detector and
    bias_mirror, pins falling. Every pin runs straight up or down on a Metal4 column to its track,
    over the blocks between if need be (they use Metal1 and Metal2 only). The Cc's four units stand
    over hm_ota and the channel: nothing there needs Metal5 or TopMetal1. enable_ss, wake_detector
    and ret_level carry their own caps over their rows, right of the Cc; ret_level's ramp capacitor
    stands over the channel beside them, hm_ota's feed-forward capacitor over the pass device."""
    top = ly.create_cell("kanso_rail_core")
    COLUMNS.clear()
    cells = {inst: DRAW[name](ly) for inst, (name, _) in BLOCK_NETS.items()}
    pd = draw_pass_device(ly)
    places = {}
    columns = {net: [] for net in TRACK_ORDER}

    # Cc: four units, 2 x 2, its lower left MIM corner at the origin; bottom plates joined on
    # Metal5, top plates bridged on TopMetal1
    cc = pcell(ly, "cmim", w="65.8u", l="65.8u")
    for i in range(2):
        for j in range(2):
            place(top, cc, i * CC_PITCH, j * CC_PITCH)
    cc_hi = CC_PITCH + 65.8
    rect(top, "Metal5", -0.6, -0.6, cc_hi + 0.6, cc_hi + 0.6)
    for s in (20.0, 100.0):
        rect(top, "TopMetal1", s, 65.0, s + 10.0, 68.0)  # bottom row to top row
        rect(top, "TopMetal1", 65.0, s, 68.0, s + 10.0)  # left column to right column
    places["xcc1-4"] = ("cap_cmim", -0.6, -0.6, cc_hi + 0.6, cc_hi + 0.6)

    # the lower row stands on the Cc's lower edge; the channel over it, tracks from the bottom up,
    # and at least as tall as the rppd array under the tracks with its margins
    h = lambda inst: cells[inst].dbbox().height()
    y_low = -0.6 + max(h("xota") + 2.0 + h("xtrack"), h("xenable") + 2.0 + h("xret"))
    tracks = {}
    y = y_low + 2.0
    for net in reversed(TRACK_ORDER):
        w = TRACK_WIDTH.get(net, 0.6)
        tracks[net] = (y, y + w)
        y += w + TRACK_SPACE
    str_w, str_h = strings_size(ly)
    y_up = max(y - TRACK_SPACE + 1.6, y_low + str_h + 2 * STR_MARGIN)  # lower edge of the upper row

    # pass device, upright at the upper row's left end: the gate bar and the VOUT strap face the
    # channel, the VIN strap is the far one. Its columns cross the device on Metal4
    row_w = PASS["row_w"]
    gs = PASS["gate_stack"]
    pbb = pd.dbbox()
    px0, py0 = g(-pbb.left), g(y_up - pbb.bottom)
    place(top, pd, px0, py0)
    places["xpass"] = ("pass_device", 0.0, y_up, pbb.width(), y_up + pbb.height())
    for frac, net in PASS_COLUMNS:
        xc = px0 + frac * row_w
        lo, hi = PASS["vout"] if net == "VOUT" else PASS["vin"]
        x1, x2 = xc - PASS_COLUMN_W / 2, xc + PASS_COLUMN_W / 2
        vias(top, "Via3", x1, py0 + lo, x2, py0 + hi)
        columns[net].append(drop(top, net, x1, x2, py0 + lo, py0 + hi, tracks))
    # SENSE: the sense finger's pin on Metal2 under the VOUT strap
    xs = px0 + PASS["sense_x"]
    sy1, sy2 = py0 + SENSE_PIN[0], py0 + SENSE_PIN[1]
    vias(top, "Via2", xs - 0.5, sy1, xs + 0.5, sy2)
    stack(top, "Metal3", "Metal4", xs - 0.5, sy1, xs + 0.5, sy2)
    columns["SENSE"].append(drop(top, "SENSE", xs - 0.5, xs + 0.5, sy1, sy2, tracks))
    # GATE: the stack at the gate bar's end drops on Metal4 to the GATE track; the track climbs to
    # TopMetal1 just right of the Cc's Metal5 (Mn.f's 0.6 um and more from it) and runs back on
    # TopMetal1 into the upper right top plate, down onto it where the channel stands higher
    x1, x2 = px0 + row_w + gs, px0 + row_w + gs + 2.4
    columns["GATE"].append(drop(top, "GATE", x1, x2, py0 - 1.5, py0 + 0.9, tracks))
    pass_right = x2
    gx1 = cc_hi + 0.6 + 1.0
    gy1, gy2 = tracks["GATE"][0], y_up - 0.4
    claim(pya.DBox(gx1, gy1, gx1 + 2.4, gy2), "GATE")
    stack(top, "Metal3", "TopMetal1", gx1, gy1, gx1 + 2.4, gy2)
    rect(top, "TopMetal1", cc_hi - 5.0, min(gy1, cc_hi - 5.0), gx1 + 2.4, gy2)
    columns["GATE"].append((gx1, gx1 + 2.4))

    # the lower row: hm_ota at the Cc's left edge, tracking_rz and Rz under it, enable_ss beside it,
    # ret_level (placed after Rz) under both
    bb, cols = place_block(top, cells["xota"], 0.0, y_low, False, False, tracks,
                           BLOCK_NETS["xota"][1])
    places["xota"] = ("hm_ota", bb.left, bb.bottom, bb.right, bb.top)
    for span, net in cols:
        columns[net].append(span)
    bt, cols = place_block(top, cells["xtrack"], 0.0, bb.bottom - 2.0, False, False, tracks,
                           BLOCK_NETS["xtrack"][1])
    if bt.bottom < -0.6:
        raise RuntimeError("tracking_rz reaches below the lower row")
    places["xtrack"] = ("tracking_rz", bt.left, bt.bottom, bt.right, bt.top)
    for span, net in cols:
        columns[net].append(span)
    be, cols = place_block(top, cells["xenable"], bb.right + BLOCK_GAP, y_low, False, True, tracks,
                           BLOCK_NETS["xenable"][1])
    places["xenable"] = ("enable_ss", be.left, be.bottom, be.right, be.top)
    for span, net in cols:
        columns[net].append(span)

    # Rz: rppd between the bottom plates and VOUT, beside the units on the VOUT side
    rz = pcell(ly, "rppd", w="1u", l="38u", b=0)
    heads = sorted(shapes_of(rz, "Metal1"), key=lambda b: b.bottom)
    rb, rt = heads[0], heads[-1]
    # turned to lie under hm_ota right of tracking_rz, with a stack 1.6 um past each end: the
    # CC_ZERO end (left) climbs to the Cc's bottom plates over it and drops on Metal4 to its track,
    # the VOUT end (right) to the VOUT track; both columns cross hm_ota
    turn = pya.DTrans(1, False, 0.0, 0.0)
    hz, hv = sorted((head.transformed(turn) for head in (rt, rb)), key=lambda head: head.left)
    yr = g((bt.bottom + bt.top) / 2 - hz.center().y)
    yc = g(hz.center().y + yr)
    # the columns' spans from the resistor's origin: 1 um wide in each end's 2.4 um stack
    zx, vx = hz.left - 1.6 - 2.4, hv.right + 1.6
    spans = [(zx + 0.7, zx + 1.7, "CC_ZERO"), (vx + 0.7, vx + 1.7, "VOUT")]
    # stepped right from tracking_rz until neither column meets one drawn so far, of any net (two
    # Via3 arrays on one track may not overlap)
    xr = g(bt.right + 2.0 - zx)
    for _ in range(80):
        cols = [pya.DBox(xr + x1, yc - 1.2, xr + x2, tracks[net][1]) for x1, x2, net in spans]
        if all(clash(c) is None for c in cols):
            break
        xr += 0.7
    else:
        raise RuntimeError("Rz: no place without a column clash")
    top.insert(pya.DCellInstArray(rz.cell_index(), pya.DTrans(1, False, xr, yr)))
    hz, hv = hz.moved(pya.DVector(xr, yr)), hv.moved(pya.DVector(xr, yr))
    zx1, vx2 = xr + zx, xr + vx + 2.4
    stack(top, "Metal1", "Metal5", zx1, yc - 1.2, zx1 + 2.4, yc + 1.2)
    rect(top, "Metal1", zx1 + 1.9, hz.bottom, hz.right, hz.top)
    columns["CC_ZERO"].append(drop(top, "CC_ZERO", zx1 + 0.7, zx1 + 1.7, yc - 1.2, yc + 1.2,
                                   tracks))
    stack(top, "Metal1", "Metal4", vx2 - 2.4, yc - 1.2, vx2, yc + 1.2)
    rect(top, "Metal1", hv.left, hv.bottom, vx2 - 1.9, hv.top)
    columns["VOUT"].append(drop(top, "VOUT", vx2 - 1.7, vx2 - 0.7, yc - 1.2, yc + 1.2, tracks))
    places["xrz"] = ("rppd", zx1, yc - 1.2, vx2, yc + 1.2)

    if vx2 > be.left - 2.0 and yc + 1.2 > be.bottom - 2.0:
        raise RuntimeError("Rz: no room under hm_ota")
    if zx1 + 2.4 > cc_hi + 0.6:
        raise RuntimeError("Rz: its CC_ZERO end stands beyond the Cc's bottom plates")

    # ret_level right of Rz, under hm_ota and enable_ss: its columns rise through both, between the
    # pass device's VIN columns, which cross the whole channel, and the timer's capacitor at its
    # right end stands clear of the Cc
    others = shapes_of(top, "Metal5")
    br, cols = place_block(top, cells["xret"], vx2 + 2.0, be.bottom - 2.0, False, False,
                           tracks, BLOCK_NETS["xret"][1])
    if br.bottom < -0.6:
        raise RuntimeError("ret_level reaches below the lower row")
    inst = next(i for i in top.each_inst() if i.cell_index == cells["xret"].cell_index())
    own = [b.transformed(inst.dcplx_trans) for b in shapes_of(cells["xret"], "Metal5")]
    if any(a.overlaps(b.enlarged(1.0, 1.0)) for a in others for b in own):
        raise RuntimeError("ret_level: its capacitor's Metal5 within 1 um of another part's")
    places["xret"] = ("ret_level", br.left, br.bottom, br.right, br.top)
    for span, net in cols:
        columns[net].append(span)

    # the rppd array under the channel, its bars' left end near the core's left edge (its lanes
    # beyond it), halfway between the rows
    bs = draw_strings(top, 2.0, g((y_low + y_up - str_h) / 2), tracks, columns)
    places["xr_soft, xr_sh, xr_pre"] = ("rppd", bs.left, bs.bottom, bs.right, bs.top)

    # fb_divider turned by 90 degrees, its pins (on its upper edge as drawn) on its left side:
    # each runs left on Metal3 to a column of its own, the lowest pin to the nearest; the block
    # steps right until none of those columns meets one drawn so far
    dv = cells["xdivider"]
    dbb = dv.dbbox()
    dnets = BLOCK_NETS["xdivider"][1]
    dpins = sorted(read_pins(dv).items(), key=lambda kv: kv[1].center().x)

    def divider_columns(x_left):
        trans = pya.DTrans(1, False, g(x_left + dbb.top), g(y_up - dbb.left))
        for k, (name, p) in enumerate(dpins):
            p = p.transformed(trans)
            yield dnets[name], p, g(x_left - 1.0 - 1.4 * k)

    x_left = pass_right + 1.0 + 1.4 * (len(dpins) - 1) + 2.0
    for _ in range(80):
        if all(clash(pya.DBox(xc - 0.5, tracks[net][0], xc + 0.5, p.top), net) is None
               for net, p, xc in divider_columns(x_left)):
            break
        x_left += 0.7
    else:
        raise RuntimeError("fb_divider: no place without a column clash")
    turned = pya.DTrans(1, False, g(x_left + dbb.top), g(y_up - dbb.left))
    top.insert(pya.DCellInstArray(dv.cell_index(), turned))
    for net, p, xc in divider_columns(x_left):
        vias(top, "Via2", p.left, p.bottom, p.right, p.top)
        rect(top, "Metal3", xc - 0.5, p.bottom, p.right, p.top)
        vias(top, "Via3", xc - 0.5, p.bottom, xc + 0.5, p.top)
        columns[net].append(drop(top, net, xc - 0.5, xc + 0.5, p.bottom, p.top, tracks))
    bd = dbb.transformed(turned)
    places["xdivider"] = ("fb_divider", bd.left, bd.bottom, bd.right, bd.top)

    # the rest of the upper row
    x = bd.right + BLOCK_GAP
    for inst in ("xwake", "xbias"):
        bu, cols = place_block(top, cells[inst], x, y_up, True, True, tracks, BLOCK_NETS[inst][1])
        places[inst] = (cells[inst].name, bu.left, bu.bottom, bu.right, bu.top)
        for span, net in cols:
            columns[net].append(span)
        x = bu.right + BLOCK_GAP

    # ret_level's ramp capacitor right of the Cc and its GATE climb (Metal5 1 um from each): its
    # row stands 1 um over enable_ss's own capacitor, its fourth unit over bias_mirror
    x_ramp = max(cc_hi + 0.6, gx1 + 2.4) + 1.0
    row_x2 = x_ramp + 2 * RAMP_PITCH + RAMP + 1.2
    others = shapes_of(top, "Metal5")
    y_ramp = g(max(b.top for b in others if b.top < y_low and b.right > x_ramp
                   and b.left < row_x2) + 1.0)
    ramp = draw_ramp(top, x_ramp, y_ramp, tracks, columns)
    for r in ramp:
        if any(b.overlaps(r.enlarged(1.0, 1.0)) for b in others):
            raise RuntimeError("ramp capacitor: its Metal5 within 1 um of another part's")
    places["xc_ramp1-4"] = ("cap_cmim", ramp[0].left, ramp[0].bottom, ramp[1].right, ramp[1].top)

    # hm_ota's feed-forward capacitor over the pass device, where nothing else uses Metal5
    others = shapes_of(top, "Metal5")
    ff = draw_ff(top, px0, y_up, tracks, columns)
    for r in ff:
        if any(b.overlaps(r.enlarged(1.0, 1.0)) for b in others):
            raise RuntimeError("feed-forward capacitor: its Metal5 within 1 um of another part's")
    places["xota.xc_ff"] = ("cap_cmim", ff[0].left, ff[0].bottom, ff[0].right, ff[0].top)

    # the tracks, 0.2 um past their outermost columns (the Via3 endcaps), and the ports at their
    # left ends
    x_port = -3.0
    for net in TRACK_ORDER:
        y1, y2 = tracks[net]
        spans = columns[net]
        if not spans:
            raise RuntimeError("track %s has no column" % net)
        left = x_port if net in PORTS else min(a for a, _ in spans) - 0.2
        rect(top, "Metal3", left, y1, max(b for _, b in spans) + 0.2, y2)
        if net in PORTS:
            pin(top, "Metal3", net, x_port, y1, x_port + 2.0, y2)
    return top, places


def render_png(path, gds):
    """docs/layout.png: the kit's layer colours, the MIM via field hidden (it paints the caps solid)."""
    view = pya.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"],
                                       "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    it = view.begin_layers()
    while not it.at_end():
        lp = it.current()
        if lp.source_layer == 129:  # Vmim
            lp.visible = False
            view.set_layer_properties(it, lp)
        it.next()
    view.zoom_fit()
    view.save_image_with_options(path, 1100, 1000, 0, 0, 0, pya.DBox(), True)


def main():
    ly = pya.Layout()
    ly.dbu = 0.001
    ly.technology_name = "sg13g2"
    top, places = draw_core(ly)
    os.makedirs(OUT, exist_ok=True)
    gds = os.path.join(OUT, "kanso_rail_core.gds")
    ly.write(gds)
    bb = top.dbbox()
    print("kanso_rail_core: %.1f x %.1f um, %.4f mm2" % (bb.width(), bb.height(), bb.area() * 1e-6))
    for inst, (name, x1, y1, x2, y2) in places.items():
        print("  %s (%s): (%.1f, %.1f) to (%.1f, %.1f)" % (inst, name, x1, y1, x2, y2))
    png = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "docs", "layout.png")
    render_png(os.path.normpath(png), gds)


main()
