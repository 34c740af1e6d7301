# kanso_rail_core layout: the kit's PCells placed one at a time, every wire an explicit rectangle
# or via. Run as
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/kanso_rail_core.py -rd out=build/gds
# It writes OUT/kanso_rail_core.gds and docs/layout.png.
#
# Floorplan (y up):
#   VIN strap (Metal3, 7 um)        pass_device: 4 rows of 25 fingers side by side, ntap ring
#   VOUT strap (Metal3, 7 um)       Rz (rppd) on the VOUT side, VOUT trunk (Metal4, 8 um) at the right
#   Cc: four cmim units, 2 x 2; GATE on the top plates (TopMetal1), CC_ZERO on the bottom plates (Metal5)
#   channel: one Metal3 track a net; the ports are labelled at the tracks' left ends
#   bias_mirror, enable_ss, hm_ota, fb_divider in one row; each pin rises on Metal4 to its track
# VIN trunk (Metal4, 8 um) at the left, from the channel to the VIN strap.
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
    c = ly.create_cell(name, "SG13_dev", {k: v for k, v in params.items()})
    if c is None:
        raise RuntimeError("PCell %s not found: set KLAYOUT_PATH to the kit's klayout folder" % name)
    return c


def place(cell, child, x, y, rot=0, mirror=False):
    cell.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(rot, mirror, g(x), g(y))))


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
            p = pya.DPoint(s.text_dpos.x, s.text_dpos.y) if hasattr(s, "text_dpos") else s.dbbox().center()
            hit = [b for b in boxes if b.contains(p)]
            if not hit:
                raise RuntimeError("%s: label %s is on no Metal2 shape" % (cell.name, s.text_string))
            pins[s.text_string] = min(hit, key=lambda b: b.area())
    return pins


# ---------------------------------------------------------------------------------------------
# pass_device: sg13_hv_pmos w=1000u l=0.4u ng=100 as four PCells of 25 fingers of 10 um
# side by side, one NWell with an ntap ring. Even source/drain strips are VIN (up to the VIN
# strap), odd ones VOUT (down to the VOUT strap), each on its own Metal2 strip. The gates are
# joined by a poly bar under the row, contacted under every finger, and leave on Metal1 at both
# ends to the GATE stacks.
PASS_PITCH = 21.0  # PCell to PCell
PASS = {"vin": (13.0, 20.0), "vout": (-11.0, -4.0), "ring_top": 11.0, "ring_bottom": -3.0,
        "gate_stack": 5.2}


def draw_pass_device(ly):
    c = ly.create_cell("pass_device")
    unit = pcell(ly, "pmosHV", w="250u", l="0.4u", ng=25)
    act = pya.DBox()
    for b in shapes_of(unit, "Activ"):
        act += b
    strips = sorted((b.center().x for b in shapes_of(unit, "Metal1") if b.height() > 5), )
    gates = sorted(b.center().x for b in shapes_of(unit, "GatPoly") if b.height() > 5)
    height = act.top
    row_w = 3 * PASS_PITCH + act.right
    PASS["row_w"] = row_w
    vin_lo, vin_hi = PASS["vin"]
    vout_lo, vout_hi = PASS["vout"]
    for k in range(4):
        x0 = k * PASS_PITCH
        place(c, unit, x0, 0)
        for i, xs in enumerate(strips):
            x = x0 + xs
            rect(c, "Metal1", x - 0.13, 0, x + 0.13, height)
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
    # gate bar: poly joining every finger under the row, Metal1 out to both stacks
    rect(c, "GatPoly", gates[0] - 0.2, -0.48, 3 * PASS_PITCH + gates[-1] + 0.2, -0.10)
    gs = PASS["gate_stack"]
    rect(c, "Metal1", -gs - 2.4, -0.46, row_w + gs + 2.4, -0.20)
    for x1 in (-gs - 2.4, row_w + gs):
        stack(c, "Metal1", "TopMetal1", x1, -1.5, x1 + 2.4, 0.9)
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
    pin(c, "TopMetal1", "GATE", -gs - 2.4, -1.5, -gs, 0.9)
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
# Stand-ins for the leaf blocks until their drawings are in: pins only.
def _stand_in(ly, name, w, h, pins):
    c = ly.create_cell(name)
    for p, (x, y) in pins.items():
        pin(c, "Metal2", p, x, y, x + 1, y + 1)
    rect(c, "Metal2", 0, 0, 0.5, 0.5)
    rect(c, "Metal2", w - 0.5, h - 0.5, w, h)
    return c


def draw_bias_mirror(ly):
    return _stand_in(ly, "bias_mirror", 30, 25, {"VIN": (2, 24), "GND": (8, 24), "IBIAS": (0, 10),
                                                   "EN_I": (14, 0), "PB": (29, 12)})


def draw_enable_ss(ly):
    return _stand_in(ly, "enable_ss", 70, 60, {"VIN": (2, 59), "GND": (10, 59), "EN": (0, 30),
                                                 "VREF": (0, 20), "REFF": (69, 40), "GATE": (40, 59),
                                                 "EN_I": (30, 0)})


def draw_hm_ota(ly):
    return _stand_in(ly, "hm_ota", 70, 45, {"VIN": (2, 44), "GND": (10, 44), "REF": (0, 20),
                                              "FB": (30, 44), "OUT": (50, 44), "PB": (20, 0)})


# ---------------------------------------------------------------------------------------------
# the top cell
CC_PITCH = 67.4  # cmim units: MIM 65.8 um, 1.6 um apart (MIM.b), top plates 1.88 um (TM1.b)
TRACK_ORDER = ["GATE", "VOUT", "FB_DIV", "FB_AMP", "REFF", "PB", "EN_I", "EN", "VREF", "IBIAS",
               "GND", "VIN"]
TRACK_WIDTH = {"VIN": 3.0, "GND": 3.0, "VOUT": 3.0}
TRACK_SPACE = 1.0
PORTS = ["VIN", "VOUT", "GND", "EN", "VREF", "IBIAS", "FB_DIV", "FB_AMP"]
BLOCK_NETS = {
    "xbias": ("bias_mirror", {"VIN": "VIN", "GND": "GND", "IBIAS": "IBIAS", "EN_I": "EN_I", "PB": "PB"}),
    "xenable": ("enable_ss", {"VIN": "VIN", "GND": "GND", "EN": "EN", "VREF": "VREF", "REFF": "REFF",
                              "GATE": "GATE", "EN_I": "EN_I"}),
    "xota": ("hm_ota", {"VIN": "VIN", "GND": "GND", "REF": "REFF", "FB": "FB_AMP", "OUT": "GATE",
                        "PB": "PB"}),
    "xdivider": ("fb_divider", {"VOUT": "VOUT", "FB": "FB_DIV", "GND": "GND"}),
}
BLOCK_GAP = 4.0
COLUMN_PITCH = 2.0


def route_block(top, cell, x0, y0, tracks, nets):
    """Each pin of the block placed at (x0, y0) rises on a Metal4 column to its net's track.
    A pin on the top or bottom edge rises from where it is; a pin on a side runs inward on
    Metal3 to a free column first. Returns the columns used (x, net)."""
    bb = cell.dbbox()
    pins = read_pins(cell)
    used = []
    order = sorted(pins.items(), key=lambda kv: kv[1].center().x)

    def free(xc):
        return all(abs(xc - u) >= COLUMN_PITCH for u, _ in used)

    for name, p in order:
        net = nets[name]
        d = {"top": bb.top - p.top, "bottom": p.bottom - bb.bottom,
             "left": p.left - bb.left, "right": bb.right - p.right}
        side = min(d, key=d.get)
        px, py = x0 + p.center().x, y0 + p.center().y
        vias(top, "Via2", x0 + p.left, y0 + p.bottom, x0 + p.right, y0 + p.top)
        rect(top, "Metal3", x0 + p.left, y0 + p.bottom, x0 + p.right, y0 + p.top)
        if side in ("top", "bottom"):
            xc, step = px, COLUMN_PITCH
        elif side == "left":
            xc, step = x0 + bb.left + 1.5, COLUMN_PITCH
        else:
            xc, step = x0 + bb.right - 1.5, -COLUMN_PITCH
        while not free(xc):
            xc += step
        used.append((xc, net))
        if abs(xc - px) > 1e-6:
            rect(top, "Metal3", min(xc, px) - 0.5, py - 0.5, max(xc, px) + 0.5, py + 0.5)
        stack(top, "Metal3", "Metal4", xc - 0.5, py - 0.5, xc + 0.5, py + 0.5)
        ty1, ty2 = tracks[net]
        rect(top, "Metal4", xc - 0.5, py - 0.5, xc + 0.5, ty2)
        vias(top, "Via3", xc - 0.5, ty1, xc + 0.5, ty2)
    return used


def draw_core(ly):
    top = ly.create_cell("kanso_rail_core")
    # Cc: four units, 2 x 2, bottom plates joined on Metal5, top plates bridged on TopMetal1
    cc = pcell(ly, "cmim", w="65.8u", l="65.8u")
    for i in range(2):
        for j in range(2):
            place(top, cc, i * CC_PITCH, j * CC_PITCH)
    cc_hi = CC_PITCH + 65.8
    rect(top, "Metal5", -0.6, -0.6, cc_hi + 0.6, cc_hi + 0.6)
    for s in (20.0, 100.0):
        rect(top, "TopMetal1", s, 65.0, s + 10.0, 68.0)  # bottom row to top row
        rect(top, "TopMetal1", 65.0, s, 68.0, s + 10.0)  # left column to right column

    # pass device above, centred, the gate stacks over the top plates
    pd = draw_pass_device(ly)
    row_w = PASS["row_w"]
    xp = g(cc_hi / 2 - row_w / 2)
    yp = g(cc_hi + 0.6 + 3.0 - PASS["vout"][0])
    place(top, pd, xp, yp)
    gs = PASS["gate_stack"]
    for x1 in (xp - gs - 2.4, xp + row_w + gs):
        rect(top, "TopMetal1", x1, cc_hi - 4.0, x1 + 2.4, yp + 0.9)

    # VOUT trunk at the right, VIN trunk at the left (Metal4, 8 um)
    x_vout = cc_hi + 0.6 + 8.0
    x_vin = -0.6 - 6.0 - 8.0
    vout_strap = (yp + PASS["vout"][0], yp + PASS["vout"][1])
    vin_strap = (yp + PASS["vin"][0], yp + PASS["vin"][1])
    rect(top, "Metal3", xp + row_w, vout_strap[0], x_vout + 8.0, vout_strap[1])
    vias(top, "Via3", x_vout, vout_strap[0], x_vout + 8.0, vout_strap[1])
    rect(top, "Metal3", x_vin, vin_strap[0], xp, vin_strap[1])
    vias(top, "Via3", x_vin, vin_strap[0], x_vin + 8.0, vin_strap[1])

    # Rz: rppd between the bottom plates and VOUT, beside the units on the VOUT side
    rz = pcell(ly, "rppd", w="1u", l="38u", b=0)
    xr, yr = cc_hi + 3.0, cc_hi - 44.0
    place(top, rz, xr, yr)
    heads = sorted(shapes_of(rz, "Metal1"), key=lambda b: b.bottom)
    rb, rt = heads[0], heads[-1]
    stack(top, "Metal1", "Metal5", xr - 0.7, yr - 4.0, xr + 1.7, yr - 1.6)
    rect(top, "Metal1", xr + rb.left, yr - 1.7, xr + rb.right, yr + rb.top)
    rect(top, "Metal5", cc_hi, yr - 4.0, xr + 1.7, yr - 1.6)
    stack(top, "Metal1", "Metal4", xr - 0.7, yr + rt.top + 1.5, xr + 1.7, yr + rt.top + 3.9)
    rect(top, "Metal1", xr + rt.left, yr + rt.bottom, xr + rt.right, yr + rt.top + 1.6)
    rect(top, "Metal4", xr - 0.7, yr + rt.top + 1.5, x_vout + 1.0, yr + rt.top + 3.9)

    # blocks in one row under the channel
    cells = {}
    for inst, (name, _) in BLOCK_NETS.items():
        cells[inst] = {"bias_mirror": draw_bias_mirror, "enable_ss": draw_enable_ss,
                       "hm_ota": draw_hm_ota, "fb_divider": draw_fb_divider}[name](ly)
    # channel tracks, from the top down, under the Cc's Metal5 and the GATE stack
    tracks = {}
    y = -0.6 - 2.4
    for net in TRACK_ORDER:
        w = TRACK_WIDTH.get(net, 1.0)
        tracks[net] = (y - 0.4 - w, y - 0.4) if net == "GATE" else (y - w, y)
        y = tracks[net][0] - TRACK_SPACE - (1.4 if net == "GATE" else 0.0)
    y_row = y - 2.0  # top edge of the blocks
    x = 0.0
    columns = {net: [] for net in TRACK_ORDER}
    places = {}
    for inst in ("xbias", "xenable", "xota", "xdivider"):
        c = cells[inst]
        bb = c.dbbox()
        x0, y0 = g(x - bb.left), g(y_row - bb.top)
        place(top, c, x0, y0)
        places[inst] = (c.name, x0 + bb.left, y0 + bb.bottom, x0 + bb.right, y0 + bb.top)
        for xc, net in route_block(top, c, x0, y0, tracks, BLOCK_NETS[inst][1]):
            columns[net].append(xc)
        x = x0 + bb.right + BLOCK_GAP
    row_right = x - BLOCK_GAP

    # GATE: from its track up to the bottom-row top plate
    xg = 30.0
    columns["GATE"].append(xg + 1.2)
    stack(top, "Metal3", "TopMetal1", xg, tracks["GATE"][0] - 0.8, xg + 2.4, tracks["GATE"][0] + 1.6)
    rect(top, "TopMetal1", xg, tracks["GATE"][0] - 0.8, xg + 2.4, 5.0)
    # trunks down and up into the channel
    columns["VOUT"] += [x_vout, x_vout + 8.0]
    rect(top, "Metal4", x_vout, tracks["VOUT"][0], x_vout + 8.0, vout_strap[1])
    vias(top, "Via3", x_vout, tracks["VOUT"][0], x_vout + 8.0, tracks["VOUT"][1])
    columns["VIN"] += [x_vin, x_vin + 8.0]
    rect(top, "Metal4", x_vin, tracks["VIN"][0], x_vin + 8.0, vin_strap[1])
    vias(top, "Via3", x_vin, tracks["VIN"][0], x_vin + 8.0, tracks["VIN"][1])

    # the tracks, and the ports at their left ends
    x_port = x_vin - 4.0
    for net in TRACK_ORDER:
        y1, y2 = tracks[net]
        xs = columns[net]
        left = x_port if net in PORTS and net != "VOUT" else min(xs) - 0.5
        rect(top, "Metal3", left, y1, max(xs) + 0.5, y2)
        if net in PORTS and net != "VOUT":
            pin(top, "Metal3", net, x_port, y1, x_port + 2.0, y2)
    pin(top, "Metal4", "VOUT", x_vout, vout_strap[1] - 4.0, x_vout + 8.0, vout_strap[1])
    return top, places


def render_png(path, gds):
    view = pya.LayoutView()
    view.load_layout(gds, 0)
    lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(path, 1000, 1000, 0, 0, 0, pya.DBox(), True)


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
