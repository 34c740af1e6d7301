"""Two kinds of kit rule measured on a drawn layout: LU.b and the wide-line spacing rules.

    python3 -m measure.kit_rules GDS [TOPCELL]

prints one `name = number` a line. The kit's own decks leave both to the project:
sg13g2_maximal.drc has neither; the table deck's LU.b (rule_decks/feol/7_2_latchup.drc) flags an
N+ area only when no part of it comes within 20 um of a tie, so a long area tied at one end
passes; and its wide-line rules (M1.e, M1.f, Mn.e, Mn.f, TM2.bR) take the separation from metal
to its own wide part shielded, so the wide part's coincident metal edges hide every pair: they
flagged none of a Metal1 pair at 0.21 um, a Metal2 pair at 0.23 um or a Metal3 pair of 12 um
lines at 0.59 um. Here every point of every N+ area is measured, and the separation unshielded.

Layer numbers come from the kit's rule_decks/layers_def.drc and rule values from
rule_decks/sg13g2_tech_default.json (the defaults that ihp-sg13g2.drc applies), under
$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc. A layout that can't be read, or a kit file or
layer that can't be, prints its reason on stderr, no figure, and exits 1.
"""

import json
import math
import os
import re
import sys

import klayout.db as db

DECKS = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks"
LAYERS = ["activ_drw", "psd_drw", "nsd_block", "nwell_drw", "pwell_block", "digisub_drw",
          "metal1_drw", "metal2_drw", "metal3_drw", "metal4_drw", "metal5_drw",
          "topmetal2_drw", "ind_drw"]
NONE = 1e3          # printed as a space or distance when there is nothing to measure it to
SEARCH = 5          # a rule's nearest pair is looked for up to five times its space
DISK_POINTS = 256   # a circle, drawn inside the true one: distances read high by at most 0.01%

# the wide-line spacing rules: figure, kit rule (value, value_w, value_cr in the json), layers
WIDE_RULES = [
    # beol/5_16_metal1.drc, M1.e: Min. space of Metal1 lines if, at least one line is wider
    # than 0.3 um and the parallel run is more than 1.0 um is 0.22 um
    ("wide_m1", "M1_e", ["metal1_drw"]),
    # beol/5_16_metal1.drc, M1.f: ... wider than 10.0 um and the parallel run is more than
    # 10.0 um is 0.60 um
    ("wide_m1_10", "M1_f", ["metal1_drw"]),
    # beol/5_17_metaln.drc, Mn.e (n = 2 to 5): Min. space of Metal(n) lines if, at least one
    # line is wider than 0.39 um and the parallel run is more than 1.0 um is 0.24 um
    ("wide_mx", "Mn_e", ["metal2_drw", "metal3_drw", "metal4_drw", "metal5_drw"]),
    # beol/5_17_metaln.drc, Mn.f: ... wider than 10.0 um and the parallel run is more than
    # 10.0 um is 0.60 um
    ("wide_mx10", "Mn_f", ["metal2_drw", "metal3_drw", "metal4_drw", "metal5_drw"]),
    # beol/5_25_topmetal2.drc, TM2.bR (recommended): Min. space of TopMetal2 lines if, at least
    # one line is wider than 5.0 um and the parallel run is more than 50.0 um is 5.00 um;
    # the deck leaves inductors (IND) out of the wide lines
    ("wide_tm2", "TM2_bR", ["topmetal2_drw"]),
]


class RuleError(Exception):
    pass


def kit_file(name):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set: the kit's layers and rules can't be read")
    path = os.path.join(root, DECKS, name)
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise RuleError(f"{path}: {error.strerror}") from None


def kit_layers(names=LAYERS):
    """GDS layer and datatype of each named layer (polygons or labels), as the kit's deck reads them."""
    found = dict((name, (int(layer), int(datatype))) for name, layer, datatype in re.findall(
        r"^(\w+) = (?:get_polygons|labels)\((\d+), (\d+)\)", kit_file("layers_def.drc"),
        re.MULTILINE))
    missing = [name for name in names if name not in found]
    if missing:
        raise RuleError(f"layers_def.drc defines no {', '.join(missing)}")
    return {name: found[name] for name in names}


def kit_values():
    """The rule values in um, from the json that the kit's deck reads its defaults from."""
    try:
        rules = json.loads(kit_file("sg13g2_tech_default.json"))["drc_rules"]
    except (ValueError, KeyError, TypeError):
        raise RuleError("sg13g2_tech_default.json holds no drc_rules") from None
    needed = ["LU_b"] + [rule + end for _, rule, _ in WIDE_RULES for end in ("", "_w", "_cr")]
    missing = [key for key in needed if not isinstance(rules.get(key), (int, float))]
    if missing:
        raise RuleError(f"sg13g2_tech_default.json gives no {', '.join(missing)}")
    return rules


def open_top(path, name):
    """The layout and its top cell (the only one, or the one named), as drawn."""
    try:
        with open(path, "rb") as handle:
            head = handle.read(4)
    except OSError as error:
        raise RuleError(f"{path}: {error.strerror}") from None
    if head != b"\x00\x06\x00\x02":     # a GDS stream opens with its HEADER record
        raise RuleError(f"{path}: not a GDS stream")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise RuleError(f"{path}: unreadable ({error})") from None
    if name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path}: {len(tops)} top cells; name the one to measure")
        top = tops[0]
    else:
        top = layout.cell(name)
        if top is None:
            raise RuleError(f"{path}: no cell {name}")
    return layout, top


def read_top(path, name):
    """The layout and its top cell, flattened."""
    layout, top = open_top(path, name)
    top.flatten(-1, True)
    return layout, top


def lu_b(layout, top, shapes, rules):
    """LU.b: every point of N+ Activ in PWell within LU_b of a pSD-PWell tie.

    Derivations of ihp-sg13g2.drc (COMMON DERIVATIONS): pwell = CHIP.not(pwell_block)
    .not(nwell_drw).not(digisub_gap); nactiv = activ_drw.not(psd_drw.join(nsd_block));
    pactiv = activ_drw.and(psd_drw); ptap = pactiv.and(pwell); nact_fet = nactiv.and(pwell).
    Rule text (feol/7_2_latchup.drc, LU.b): Max. space from any portion of N+Activ inside PWell
    to an pSD-PWell tie is 20.00 um.
    Returns the largest distance from a point of nact_fet to the nearest ptap, and the count of
    N+ areas (merged nact_fet polygons) that have any part beyond the limit.
    """
    nm = max(1, round(0.001 / layout.dbu))
    digisub_gap = shapes["digisub_drw"] - shapes["digisub_drw"].sized(-nm)
    pwell = db.Region(top.bbox()) - shapes["pwell_block"] - shapes["nwell_drw"] - digisub_gap
    activ = shapes["activ_drw"]
    nactiv = activ - (shapes["psd_drw"] + shapes["nsd_block"])
    ptap = (activ & shapes["psd_drw"]) & pwell
    nact_fet = (nactiv & pwell).merged()
    if nact_fet.is_empty():
        raise RuleError("no N+ Activ outside NWell: LU.b has nothing to measure")
    if ptap.is_empty():
        return NONE, nact_fet.count()

    def beyond(d):
        """The parts of N+ Activ farther than d (dbu) from every tie."""
        if d == 0:
            return nact_fet - ptap
        disk = db.Polygon([db.Point(round(d * math.cos(2 * math.pi * k / DISK_POINTS)),
                                    round(d * math.sin(2 * math.pi * k / DISK_POINTS)))
                           for k in range(DISK_POINTS)])
        return nact_fet - ptap.minkowski_sum(disk)

    limit = round(rules["LU_b"] / layout.dbu)
    violations = nact_fet.interacting(beyond(limit)).count()
    # the largest distance, halved down to one database unit
    box = (nact_fet + ptap).bbox()
    near, far = 0, 2 * math.ceil(math.hypot(box.width(), box.height())) + 1
    while far - near > 1:
        middle = (near + far) // 2
        if beyond(middle).is_empty():
            far = middle
        else:
            near = middle
    return far * layout.dbu, violations


def wide_spacing(layout, shapes, rules, rule, layers):
    """Violations and smallest space among the pairs that a wide-line rule applies to.

    As the kit's decks: wide = metal.sized(-w/2).sized(w/2), the parts wider than w; the rule
    holds between metal and wide where the run (the projection of one edge on the other) is
    more than cr. The check is unshielded: each wide part lies on its own metal, whose
    coincident edges would shield every pair. Violations count separate marker areas (the two
    edge pairs between two wide lines make one). The space is the nearest applicable pair up to
    SEARCH times the rule's space, NONE when there is none that close.
    """
    space = round(rules[rule] / layout.dbu)
    half = round(rules[rule + "_w"] / 2 / layout.dbu)
    run = round(rules[rule + "_cr"] / layout.dbu) + 1
    violations, nearest = 0, NONE
    for layer in layers:
        metal = shapes[layer]
        lines = metal - shapes["ind_drw"] if layer == "topmetal2_drw" else metal
        wide = lines.sized(-half).sized(half)

        def pairs(distance):
            return metal.separation_check(wide, distance, metrics=db.Metrics.Projection,
                                          min_projection=run, shielded=False)

        violations += pairs(space).polygons().merged().count()
        for pair in pairs(SEARCH * space).each():
            nearest = min(nearest, pair.distance() * layout.dbu)
    return violations, nearest


def measure(path, name=None):
    layers, rules = kit_layers(), kit_values()
    layout, top = read_top(path, name)
    shapes = {}
    for layer_name, (layer, datatype) in layers.items():
        index = layout.find_layer(layer, datatype)
        shapes[layer_name] = (db.Region(top.shapes(index)).merged() if index is not None
                              else db.Region())
    worst, violations = lu_b(layout, top, shapes, rules)
    figures = [("lub_worst_um", worst), ("lub_violations", violations)]
    for figure, rule, metals in WIDE_RULES:
        count, nearest = wide_spacing(layout, shapes, rules, rule, metals)
        figures += [(f"{figure}_violations", count), (f"{figure}_min_space_um", nearest)]
    return figures


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: python3 -m measure.kit_rules GDS [TOPCELL]", file=sys.stderr)
        return 2
    try:
        figures = measure(*argv[1:])
    except RuleError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
