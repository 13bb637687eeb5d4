"""Guard ring check: a closed p+ tap ring on Metal1, tied to a net, around all Activ.

    $PYTHON_EXE checks/guard_ring.py GDS CELL [--net VSS]

Judged on CELL flattened (every shape of every subcell in CELL's
coordinates), in four parts, with the kit's GDS numbers from the table
KIT_LAYERS below:

(a) Closed. A p+ substrate tap is Activ under pSD, outside every NWell and
    not under GatPoly. The merged tap pieces that have a hole are closed
    loops; "the ring" is the one whose outline (the piece with its holes
    filled) covers the largest area, ties to the lowest, then leftmost,
    corner, so that neither the order of the shapes in the file nor a
    smaller inner ring decides. With no closed loop the check looks for the
    gap: it closes the tap pieces morphologically (grow by d, shrink by d)
    with the smallest d that makes a loop, and the patches this adds are
    the gaps; gap_um is the widest, measured between the facing ends, and
    its place is named. Gaps wider than 2 um are not searched for.
(b) On Metal1. The ring's Activ AND Metal1 must itself be a closed loop
    around the ring's hole, so that Metal1 runs the whole way round. Magic
    draws Metal1 narrower than the tap's Activ, so "Activ minus Metal1
    leaves nothing" would refuse every ring it draws; a strip of Activ left
    beside the Metal1 is allowed, a break across it is not (m1_gap_um, found
    as in (a)). At least one Cont must sit on the ring under its Metal1.
(c) Tied to the net. The ring's Metal1 pieces are followed through every
    via of the stack (Cont is not followed: a tie through diffusion is no
    metal tie) to every metal they reach. A text whose string is the net's
    name, on a text, pin, label or drawing datatype of a metal of the
    stack, is on the ring's net when its origin lies on (or on the edge of)
    a reached shape of that metal. Magic writes a port label as a text on
    the metal's text datatype (25, e.g. Metal3 30/25) with a box on its pin
    datatype (2); so does layout/tc_div.tcl's VSS. A text of another name on
    the ring's net is a short of the ring to that port and fails too.
(d) Around everything. Every piece of Activ other than the ring (device
    diffusion, n+ rings in n-wells, other taps) must lie in the ring's hole.
    Pieces that do not are counted; the first by place (lowest bottom edge,
    then lowest left edge) is named with the cells its Activ comes from.

Not judged: the ring's width and spacing (the kit's DRC does that), how
densely it is contacted beyond one Cont, whether each n-well has its n+
ring, and how the ring's net reaches the port (LVS does that).

Output: a line naming the inputs, then `name = value` lines whose values are
all numbers, lengths in um: ptap_count, ring_count, closed, gap_um (0 when
closed), gap_x0_um .. gap_y1_um, gap_count, ring_x0_um .. ring_y1_um,
m1_closed, m1_gap_um, m1_cover_pct, cont_count, net_labels, net_connected,
other_labels, inside_count, outside_count, outside_x0_um .. outside_y1_um,
and pass (1 or 0). The names carry no prefix so that signoff, which reads
plain `name = number` lines from a bench command, takes them as
<bench>.pass and so on. The last line is PASS, or FAIL: and a sentence
naming what is wrong. Exit 0 on PASS, 1 on a judged FAIL, 2 when the input
cannot be judged (no file, not a GDS, no such cell, a missing argument).
With --netlist SPICE the net must also be a port of CELL's .subckt in that
netlist (signoff gives the extracted one as $SIGNOFF_NETLIST); a missing
file or subcircuit cannot be judged.
With --bench (signoff's own bench command) a judged FAIL exits 0 and its
verdict is the figure pass = 0; an input that cannot be judged still
exits 2.
"""

import os
import sys
import traceback

from gds_input import Unjudged, read_layout, top_cell

# The kit's GDS numbers, from $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
# (layer/datatype of each drawing purpose) and the Magic cifout tech
# (ihp-sg13g2-cifout.tech: MET1TXT 8/25, MET1PIN 8/2 and so on).
KIT_LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}
# Metal, via, metal, ... from the bottom: the order that (c) follows.
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4",
         "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]
# Datatypes of a metal's layer number that carry net names: text (Magic's
# labels), pin, label, and the drawing datatype itself.
TEXT_DATATYPES = (25, 2, 1, 0)

# Widest gap searched for in (a) and (b): half of it is the largest growth.
GAP_SEARCH_UM = 2.0


# --- reading ----------------------------------------------------------------


def flat_region(layout, top, name):
    """Every shape of one kit layer under the top cell, merged, in dbu."""
    import klayout.db as db

    layer, datatype = KIT_LAYERS[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def flat_texts(layout, top, metal):
    """(string, x, y) of every text on a metal's text datatypes, in dbu."""
    layer, _ = KIT_LAYERS[metal]
    found = []
    for datatype in TEXT_DATATYPES:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        it = top.begin_shapes_rec(index)
        while not it.at_end():
            shape = it.shape()
            if shape.is_text():
                text = shape.text.transformed(it.trans())
                found.append((text.string, text.x, text.y))
            it.next()
    return found


# --- geometry ---------------------------------------------------------------

def um(layout, v_dbu):
    return v_dbu * layout.dbu


def place_key(box):
    """Order by place, not by the file: lowest bottom edge, then left edge."""
    return (box.bottom, box.left, box.top, box.right)


def p_taps(layers):
    """Activ under pSD, outside every NWell, not under GatPoly."""
    return ((layers["Activ"] & layers["pSD"]) - layers["NWell"] - layers["GatPoly"]).merged()


def pick_ring(taps):
    """The closed tap piece with the largest outline; None when there is none."""
    import klayout.db as db

    loops = [p for p in taps.each() if p.holes() > 0]
    if not loops:
        return None, 0
    loops.sort(key=lambda p: (-db.Region(p).hulls().area(), place_key(p.bbox())))
    return db.Region(loops[0]), len(loops)


def closing(region, d_dbu):
    return region.sized(d_dbu).sized(-d_dbu).merged()


def encloses(region, target):
    """Whether region holds a loop round target (or any loop if target is None)."""
    holes = region.holes()
    if target is None:
        return not holes.is_empty()
    return not target.is_empty() and (target - holes).is_empty()


def find_gaps(layout, region, target):
    """The gaps that keep region from closing round target.

    The smallest growth d (dbu) at which the closed region holds the loop is
    found by bisection; a loop that holds at d holds at every larger d below
    half the hole's width, which is all that is searched. The patches the
    closing adds are the gaps; each is measured between the facing ends.
    Returns a list of dicts (gap_dbu, box), widest first, or None when no
    growth up to GAP_SEARCH_UM / 2 closes it.
    """
    import klayout.db as db

    if region.is_empty():
        return None
    hi = int(round(GAP_SEARCH_UM / 2 / layout.dbu))
    if not encloses(closing(region, hi), target):
        return None
    lo = 0
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if encloses(closing(region, mid), target):
            hi = mid
        else:
            lo = mid
    patches = (closing(region, hi) - region).merged()
    pairs = list(region.space_check(2 * hi + 1).each())
    gaps = []
    for patch in patches.each():
        piece = db.Region(patch)
        near = [ep.distance() for ep in pairs
                if not (piece & db.Region(ep.bbox())).is_empty()]
        gap = min(near) if near else 2 * hi
        gaps.append({"gap_dbu": gap, "box": patch.bbox()})
    gaps.sort(key=lambda g: (-g["gap_dbu"], place_key(g["box"])))
    return gaps


def cells_under(layout, top, name, box):
    """Names of the cells whose shapes on a kit layer overlap a box."""
    layer, datatype = KIT_LAYERS[name]
    index = layout.find_layer(layer, datatype)
    names = set()
    if index is None:
        return []
    it = top.begin_shapes_rec_overlapping(index, box)
    while not it.at_end():
        names.add(layout.cell(it.cell_index()).name)
        it.next()
    return sorted(names)


# --- the four parts -----------------------------------------------------------

def judge_closed(layout, layers):
    taps = p_taps(layers)
    ring, ring_count = pick_ring(taps)
    rec = {"ptap_count": taps.count(), "ring_count": ring_count, "ring": ring}
    if ring is not None:
        rec["closed"] = True
        return rec
    rec["closed"] = False
    rec["gaps"] = find_gaps(layout, taps, None) if not taps.is_empty() else None
    return rec


def judge_metal1(layout, layers, ring):
    on_ring = (layers["Metal1"] & ring).merged()
    hole = ring.holes()
    rec = {"cover_pct": 100.0 * on_ring.area() / ring.area() if ring.area() else 0.0}
    rec["closed"] = encloses(on_ring, hole)
    rec["gaps"] = [] if rec["closed"] else find_gaps(layout, on_ring, hole)
    rec["cont_count"] = layers["Cont"].overlapping(on_ring).count()
    return rec


def trace_net(layers, ring):
    """Metal pieces reached from the ring's Metal1 through the via stack."""
    import klayout.db as db

    reached = {name: db.Region() for name in STACK[::2]}
    reached["Metal1"] = layers["Metal1"].overlapping(ring & layers["Metal1"])
    sizes = None
    while True:
        for i in range(1, len(STACK), 2):
            below, via, above = STACK[i - 1], STACK[i], STACK[i + 1]
            cuts = layers[via].overlapping(reached[below]) + layers[via].overlapping(reached[above])
            reached[above] = layers[above].overlapping(cuts) + reached[above]
            reached[below] = layers[below].overlapping(cuts) + reached[below]
        for name in reached:
            reached[name] = reached[name].merged()
        now = tuple(reached[name].count() for name in STACK[::2])
        if now == sizes:
            return reached
        sizes = now


def on_region(region, x, y):
    import klayout.db as db

    probe = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
    return not (region & probe).is_empty()


def judge_net(layout, top, layers, ring, net):
    reached = trace_net(layers, ring)
    labels = []
    for metal in STACK[::2]:
        for string, x, y in flat_texts(layout, top, metal):
            labels.append({"string": string, "metal": metal, "x": x, "y": y,
                           "on_ring": on_region(reached[metal], x, y)})
    labels.sort(key=lambda l: (l["y"], l["x"], l["metal"], l["string"]))
    mine = [l for l in labels if l["string"] == net]
    others = sorted({l["string"] for l in labels if l["on_ring"] and l["string"] != net})
    return {"labels": mine, "connected": any(l["on_ring"] for l in mine), "others": others}


def judge_enclosed(layout, top, layers, ring):
    inside_hole = ring.holes()
    others = (layers["Activ"] - ring).merged()
    outside = (others - inside_hole).merged()
    pieces = sorted((p.bbox() for p in outside.each()), key=place_key)
    rec = {"inside_count": others.count() - others.overlapping(outside).count(),
           "outside": pieces}
    if pieces:
        rec["outside_cells"] = [c for c in cells_under(layout, top, "Activ", pieces[0])
                                if c != top.name]
    return rec


# --- output -----------------------------------------------------------------

def fmt_um(layout, v_dbu):
    return f"{um(layout, v_dbu):.3f}"


def where(layout, box):
    return (f"({fmt_um(layout, box.left)}, {fmt_um(layout, box.bottom)}) to "
            f"({fmt_um(layout, box.right)}, {fmt_um(layout, box.top)}) um")


def judge(gds, cell, net):
    """Prints the figures; returns the list of failures (sentences)."""
    layout = read_layout(gds)
    top = top_cell(layout, gds, cell)
    layers = {name: flat_region(layout, top, name) for name in KIT_LAYERS}
    out = lambda name, value: print(f"{name} = {value}")
    failures = []

    a = judge_closed(layout, layers)
    out("ptap_count", a["ptap_count"])
    out("ring_count", a["ring_count"])
    out("closed", int(a["closed"]))
    if not a["closed"]:
        if a["ptap_count"] == 0:
            failures.append(f"cell {cell} has no p+ substrate tap (Activ under pSD, outside NWell, not under GatPoly)")
        elif a["gaps"] is None:
            failures.append(f"no p+ tap of {cell} forms a closed loop, nor would with every gap up to {GAP_SEARCH_UM} um bridged")
        else:
            g = a["gaps"][0]
            out("gap_um", fmt_um(layout, g["gap_dbu"]))
            out("gap_x0_um", fmt_um(layout, g["box"].left))
            out("gap_y0_um", fmt_um(layout, g["box"].bottom))
            out("gap_x1_um", fmt_um(layout, g["box"].right))
            out("gap_y1_um", fmt_um(layout, g["box"].top))
            out("gap_count", len(a["gaps"]))
            failures.append(f"the p+ tap ring of {cell} is open: {len(a['gaps'])} gap(s), the widest "
                            f"{fmt_um(layout, g['gap_dbu'])} um at {where(layout, g['box'])}")
        return failures

    ring = a["ring"]
    box = ring.bbox()
    out("gap_um", fmt_um(layout, 0))
    out("ring_x0_um", fmt_um(layout, box.left))
    out("ring_y0_um", fmt_um(layout, box.bottom))
    out("ring_x1_um", fmt_um(layout, box.right))
    out("ring_y1_um", fmt_um(layout, box.top))

    b = judge_metal1(layout, layers, ring)
    out("m1_closed", int(b["closed"]))
    if b["closed"]:
        out("m1_gap_um", fmt_um(layout, 0))
    elif b["gaps"]:
        out("m1_gap_um", fmt_um(layout, b["gaps"][0]["gap_dbu"]))
    out("m1_cover_pct", f"{b['cover_pct']:.1f}")
    out("cont_count", b["cont_count"])
    if not b["closed"] and b["gaps"]:
        g = b["gaps"][0]
        failures.append(f"Metal1 does not run the whole way round the p+ ring of {cell}: {len(b['gaps'])} break(s), "
                        f"the widest {fmt_um(layout, g['gap_dbu'])} um at {where(layout, g['box'])}")
    elif not b["closed"]:
        failures.append(f"the p+ ring of {cell} is not under Metal1: Metal1 on its Activ forms no loop round it "
                        f"({b['cover_pct']:.1f}% of the ring covered)")
    if b["cont_count"] == 0:
        failures.append(f"the p+ ring of {cell} has no Cont between its Activ and its Metal1")

    c = judge_net(layout, top, layers, ring, net)
    out("net_labels", len(c["labels"]))
    out("net_connected", int(c["connected"]))
    out("other_labels", len(c["others"]))
    if not c["labels"]:
        failures.append(f"cell {cell} has no text label {net} on any metal")
    elif not c["connected"]:
        l = c["labels"][0]
        failures.append(f"the p+ ring's Metal1 of {cell} is not connected to the {net} label at "
                        f"({fmt_um(layout, l['x'])}, {fmt_um(layout, l['y'])}) um on {l['metal']}")
    if c["others"]:
        failures.append(f"the p+ ring of {cell} is also on the net of label(s) {', '.join(c['others'])}, "
                        f"a short to a port other than {net}")

    d = judge_enclosed(layout, top, layers, ring)
    out("inside_count", d["inside_count"])
    out("outside_count", len(d["outside"]))
    if d["outside"]:
        first = d["outside"][0]
        out("outside_x0_um", fmt_um(layout, first.left))
        out("outside_y0_um", fmt_um(layout, first.bottom))
        out("outside_x1_um", fmt_um(layout, first.right))
        out("outside_y1_um", fmt_um(layout, first.top))
        source = f" (from {', '.join(d['outside_cells'])})" if d["outside_cells"] else ""
        failures.append(f"{len(d['outside'])} Activ piece(s) of {cell} lie outside the p+ ring's hole, "
                        f"the first at {where(layout, first)}{source}")
    return failures


USAGE = "usage: guard_ring.py GDS CELL [--net NAME] [--netlist SPICE] [--bench]"


def take_option(words, name, what, default):
    """The value after NAME, removed from WORDS with it; DEFAULT without
    NAME; Unjudged when NAME has no value."""
    if name not in words:
        return default
    i = words.index(name)
    if i + 1 >= len(words) or words[i + 1].startswith("-"):
        raise Unjudged(f"{name} needs {what} ({USAGE})")
    value = words[i + 1]
    del words[i:i + 2]
    return value


def parse_args(argv):
    """GDS, CELL and the net name; Unjudged naming what is missing or wrong."""
    words = list(argv[1:])
    net = take_option(words, "--net", "a net name", "VSS")
    netlist = take_option(words, "--netlist", "a file", None)
    bench = "--bench" in words
    words = [w for w in words if w != "--bench"]
    unknown = [w for w in words if w.startswith("-")]
    if unknown:
        raise Unjudged(f"unknown option {unknown[0]} ({USAGE})")
    if len(words) < 2:
        missing = "GDS and CELL" if not words else "CELL"
        raise Unjudged(f"missing argument {missing} ({USAGE})")
    if len(words) > 2:
        raise Unjudged(f"one GDS and one CELL are expected, not {len(words)} arguments: {' '.join(words)} ({USAGE})")
    return words[0], words[1], net, bench, netlist


def netlist_ports(path, cell):
    """The ports of CELL's .subckt line in a SPICE netlist (continuation
    lines joined); Unjudged when the file or the subcircuit is missing."""
    if not os.path.isfile(path):
        raise Unjudged(f"netlist {path} does not exist")
    with open(path, errors="replace") as fh:
        text = fh.read().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [w for w in words[2:] if "=" not in w]
    raise Unjudged(f"netlist {path} holds no .subckt {cell}")


def main(argv):
    bench = "--bench" in argv[1:]
    try:
        gds, cell, net, bench, netlist = parse_args(argv)
        print(f"guard_ring: {gds}, cell {cell}, net {net}")
        failures = judge(gds, cell, net)
        if netlist is not None:
            # The label the ring reaches must name a port of the cell as
            # extracted, or the ring is tied to a net the level above
            # never sees.
            ports = netlist_ports(netlist, cell)
            print(f"net_is_port = {1 if net in ports else 0}")
            if net not in ports:
                failures.append(f"{net} is not a port of {cell} in {netlist} (ports: {' '.join(ports)})")
    except Unjudged as err:
        print(f"FAIL: {err}")
        return 2
    except Exception as err:  # a check that stops must still say FAIL, never pass silently
        traceback.print_exc()
        print(f"FAIL: the check stopped on {' '.join(argv[1:])}: {type(err).__name__}: {err}")
        return 2
    print(f"pass = {0 if failures else 1}")
    if failures:
        print("FAIL: " + "; ".join(failures))
        # Under signoff the figure pass = 0 fails the row; an exit status
        # would read as a bench that could not run, which is no catch.
        return 0 if bench else 1
    print("PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
