"""Substrate ties of a drawn layout that reach its GND port through metal.

    python3 -m measure.substrate_ties GDS [TOPCELL]

prints one `name = number` a line:
    ties            the separate ptap areas of the flattened layout;
    ties_off_gnd    those that no metal path joins to a GND label of the top cell;
    gnd_label_nets  the separate metal nets that carry a GND label of the top cell.

LVS by Magic and netgen counts a tie whose metal reaches GND only through the substrate, through
other blocks' ties, as on GND; so a block pin GND with no metal to the core's GND passes it. Here
the connectivity is built without the substrate: ptap to Cont to Metal1, then up the via stack
to TopMetal2, in the order of the kit's LVS deck (lvs/rule_decks/general_connections.lvs) with
its exclusions (general_derivations.lvs: metal under its res marker, TopMetal1 and TopMetal2
under IND; cap_derivations.lvs: TopVia1 on MIM is no via). The ptap is derived as the DRC deck
does (ihp-sg13g2.drc, COMMON DERIVATIONS; see measure/kit_rules.py). A label joins the metal of
its own number under it (metalN_text on metalN); only labels drawn in the top cell itself count,
since a label in a placed cell joins nothing at the top.

Layer numbers come from the kit's rule_decks/layers_def.drc under
$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc. A layout that can't be read, a top cell or a
GND label that isn't there, a layout with no ptap, or a kit file or layer that can't be read,
prints its reason on stderr, no figure, and exits 1. Where ties are off GND, each is described on
stderr (largest first): its place, the placed cells over it and the labels on its own net.
"""

import sys

import klayout.db as db

from measure.kit_rules import RuleError, kit_layers, open_top

PORT = "GND"
# the conducting chain from the tie up, each joined to the next (general_connections.lvs)
CHAIN = ["ptap", "cont_drw", "metal1", "via1_drw", "metal2", "via2_drw", "metal3", "via3_drw",
         "metal4", "via4_drw", "metal5", "topvia1", "topmetal1", "topvia2_drw", "topmetal2"]
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2"]
LAYERS = (["activ_drw", "psd_drw", "nwell_drw", "pwell_block", "digisub_drw", "cont_drw",
           "via1_drw", "via2_drw", "via3_drw", "via4_drw", "topvia1_drw", "topvia2_drw",
           "mim_drw", "ind_drw"]
          + [f"{metal}_{purpose}" for metal in METALS for purpose in ("drw", "res", "text")])
REPORTED = 10       # off-GND ties described on stderr, at most


def conductors(layout, top, layers):
    """The merged flat region of each member of CHAIN, derived as the kit's decks do."""
    def flat(name):
        index = layout.find_layer(*layers[name])
        return (db.Region(top.begin_shapes_rec(index)).merged() if index is not None
                else db.Region())

    shapes = {name: flat(name) for name in LAYERS if not name.endswith("_text")}
    # ihp-sg13g2.drc: pwell = CHIP.not(pwell_block).not(nwell_drw).not(digisub_gap);
    # pactiv = activ_drw.and(psd_drw); ptap = pactiv.and(pwell)
    nm = max(1, round(0.001 / layout.dbu))
    digisub_gap = shapes["digisub_drw"] - shapes["digisub_drw"].sized(-nm)
    pwell = db.Region(top.bbox()) - shapes["pwell_block"] - shapes["nwell_drw"] - digisub_gap
    chain = {"ptap": (shapes["activ_drw"] & shapes["psd_drw"]) & pwell,
             # mim_via = vmim_drw.join(topvia1_drw).and(mim_drw);
             # topvia1_n_cap = topvia1_drw.not(mim_via)
             "topvia1": shapes["topvia1_drw"] - shapes["mim_drw"]}
    for metal in METALS:
        # metalN_con = metalN.not(metalN_res); TopMetal1 and TopMetal2 also .not(ind_drw)
        con = shapes[f"{metal}_drw"] - shapes[f"{metal}_res"]
        chain[metal] = con - shapes["ind_drw"] if metal.startswith("top") else con
    return [(chain[name] if name in chain else shapes[name]).merged() for name in CHAIN]


def labels(layout, top, layers):
    """Every label on a metal text layer: (text, point, metal's place in CHAIN, cell name)."""
    found = []
    for metal in METALS:
        index = layout.find_layer(*layers[f"{metal}_text"])
        if index is None:
            continue
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                text = shape.text.transformed(shapes.trans())
                found.append((text.string, db.Point(text.x, text.y), CHAIN.index(metal),
                              layout.cell(shapes.cell_index()).name))
            shapes.next()
    return found


def at(region, point):
    """The pieces of a region that hold the point (on their edge too)."""
    return region.interacting(db.Region(db.Box(point, point).enlarged(1, 1)))


def flood(chain, seed):
    """The net of the seed pieces ({place in CHAIN: region}): every piece joined to it."""
    net = [seed.get(k, db.Region()) for k in range(len(chain))]
    order = list(range(len(chain))) + list(range(len(chain) - 1, -1, -1))
    while True:
        before = [piece.count() for piece in net]
        for k in order:
            touching = net[k].dup()
            if k > 0:
                touching += net[k - 1]
            if k + 1 < len(chain):
                touching += net[k + 1]
            net[k] = chain[k].interacting(touching)
        if [piece.count() for piece in net] == before:
            return net


def describe(layout, top, tie, chain, found):
    """One line on an off-GND tie: its box, the placed cells over it, the labels on its net."""
    box = tie.bbox()
    um = lambda v: f"{v * layout.dbu:.2f}"
    cells = sorted({layout.cell(inst.cell_index).name for inst in top.each_inst()
                    if inst.bbox().overlaps(box)})
    net = flood(chain, {0: db.Region(tie)})
    names = sorted({f"{text} ({cell})" for text, point, k, cell in found
                    if not at(net[k], point).is_empty()})
    return (f"off GND: ptap ({um(box.left)}, {um(box.bottom)}) to ({um(box.right)}, "
            f"{um(box.top)}) um, {round(tie.area() * layout.dbu ** 2, 3)} um2, "
            f"in {', '.join(cells) or 'the top cell alone'}; "
            + ("no Cont on it" if chain[1].interacting(db.Region(tie)).is_empty() else
               f"labels on its net: {', '.join(names) or 'none'}"))


def measure(path, name=None, notes=None):
    layers = kit_layers(LAYERS)
    layout, top = open_top(path, name)
    chain = conductors(layout, top, layers)
    found = labels(layout, top, layers)
    ports = [(point, k) for text, point, k, cell in found if text == PORT and cell == top.name]
    if not ports:
        raise RuleError(f"{path}: no label {PORT} on a metal text layer of cell {top.name}")
    seeds = []
    for point, k in ports:
        piece = at(chain[k], point)
        if piece.is_empty():
            raise RuleError(f"{path}: label {PORT} at ({point.x * layout.dbu:.3f}, "
                            f"{point.y * layout.dbu:.3f}) um lies on no {CHAIN[k]}")
        seeds.append((k, piece))
    if chain[0].is_empty():
        raise RuleError(f"{path}: no ptap (P+ Activ outside NWell) in cell {top.name}")
    # the GND net: every piece joined to a GND label; and how many separate nets hold them
    gnd = [db.Region() for _ in chain]
    nets = 0
    for k, piece in seeds:
        if gnd[k].interacting(piece).is_empty():
            nets += 1
            joined = flood(chain, {k: piece})
            gnd = [a + b for a, b in zip(gnd, joined)]
    off = chain[0].not_interacting(gnd[0])
    if notes is not None:
        ties = sorted(off.each(),
                      key=lambda tie: (-tie.area(), tie.bbox().left, tie.bbox().bottom))
        for tie in ties[:REPORTED]:
            notes.append(describe(layout, top, tie, chain, found))
        if len(ties) > REPORTED:
            notes.append(f"off GND: and {len(ties) - REPORTED} more")
    return [("ties", chain[0].count()), ("ties_off_gnd", off.count()), ("gnd_label_nets", nets)]


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: python3 -m measure.substrate_ties GDS [TOPCELL]", file=sys.stderr)
        return 2
    notes = []
    try:
        figures = measure(*argv[1:], notes=notes)
    except RuleError as error:
        print(f"substrate_ties: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"substrate_ties: {note}", file=sys.stderr)
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
