"""Writes the GDS cases of tests/guard_ring.test into a folder (KLayout Python).

    $PYTHON_EXE tests/cases/guard_ring_cases.py DIR

Each case is a top cell "rect" drawn as layout/tc_div.tcl draws its ring,
with the kit's GDS numbers: a p+ tap ring of Activ 0.5 um wide under pSD
(0.03 um past it on both sides, as Magic writes it), Metal1 0.4 um wide on
it, a column of 0.16 um Cont every 0.5 um along it, and a Via1/Via2 stack on
its right side to a Metal3 track labelled VSS (text on 30/25, pin box on
30/2). The ring's outer edge runs from (0, 0) to (30, 20) um. Two devices
stand inside, each a cell of its own so that the check can name it: dev_n,
an NMOS, at (3, 3); dev_p, a PMOS in an n-well with its n+ ring, at (12, 3).

    good               passes
    gap_5nm            the ring's Activ cut by 0.005 um (one grid step) at x = 10 on the bottom
    gaps_wide_first    cuts of 0.005 um (bottom, x = 10) and 0.010 um (top, x = 20),
    gaps_wide_last       the wider one's pieces written first, and last
    m1_gap_5nm         the ring's Metal1 cut by 0.005 um on the left side
    no_m1              no Metal1 on the ring
    no_cont            no Cont on the ring
    outside_one        dev_n at (33, 3), outside the ring
    outer_5nm          dev_n's Activ starting 0.005 um past the ring's outer edge
    inner_5nm          dev_n's Activ starting 0.005 um inside the ring's inner edge: passes
    outside_two_first  dev_p at (33, 3) and dev_n at (33, 12), both outside,
    outside_two_last     dev_p written first, and last
    rings_big_first    a second, smaller p+ ring round dev_n only,
    rings_big_last       the big ring written first, and last: both pass
    no_label           no VSS text anywhere
    label_elsewhere    the VSS track is there, but no via joins it to the ring
    shorted            a second stack joins the ring to a track labelled VDC
    stack_top          the VSS label on TopMetal1, reached through every via of the stack
    no_ring            the devices and the VSS track, no p+ tap at all
    garbled.gds        text, not GDS
"""

import os
import sys

import klayout.db as db

# The kit's GDS numbers (checks/guard_ring.py names their source).
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Metal3.text": (30, 25), "Metal3.pin": (30, 2),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopMetal1.text": (126, 25),
}
DBU = 0.001
RING = (0.0, 0.0, 30.0, 20.0)
RING_W_UM = 0.5
PSD_OVER_UM = 0.03
M1_INSET_UM = 0.05
CONT_UM = 0.16
CONT_PITCH_UM = 0.5
VIA_UM = 0.19
PAD_UM = 0.3


class Case:
    """One top cell; shapes and instances go in in the order they are added."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell("rect")
        self.devices = {"dev_n": dev_n(self.layout), "dev_p": dev_p(self.layout)}

    def shape(self, name, obj):
        self.top.shapes(self.layout.layer(*LAYERS[name])).insert(obj)

    def region(self, name, region):
        for poly in sorted(region.each(), key=lambda p: (p.bbox().bottom, p.bbox().left)):
            self.shape(name, poly)

    def place(self, device, x_um, y_um):
        self.top.insert(db.DCellInstArray(self.devices[device].cell_index(),
                                          db.DTrans(x_um, y_um)))

    def label(self, layer, text, x_um, y_um):
        self.shape(layer, db.DText(text, x_um, y_um))

    def write(self, path):
        self.layout.write(path)


def box_region(x0, y0, x1, y1):
    return db.Region(db.DBox(x0, y0, x1, y1).to_itype(DBU))


def frame(x0, y0, x1, y1, w):
    """A rectangular loop w wide whose outer edge is the box."""
    return box_region(x0, y0, x1, y1) - box_region(x0 + w, y0 + w, x1 - w, y1 - w)


def dev_n(layout):
    cell = layout.create_cell("dev_n")
    cell.shapes(layout.layer(*LAYERS["Activ"])).insert(db.DBox(0.0, 0.0, 3.0, 1.0))
    cell.shapes(layout.layer(*LAYERS["GatPoly"])).insert(db.DBox(1.3, -0.2, 1.7, 1.2))
    return cell


def dev_p(layout):
    """A PMOS in its n-well, with the n+ ring that ties the well."""
    cell = layout.create_cell("dev_p")
    activ = layout.layer(*LAYERS["Activ"])
    cell.shapes(layout.layer(*LAYERS["NWell"])).insert(db.DBox(0.0, 0.0, 8.0, 7.0))
    ring = db.Region(db.DBox(0.5, 0.5, 7.5, 6.5).to_itype(DBU)) - \
        db.Region(db.DBox(0.9, 0.9, 7.1, 6.1).to_itype(DBU))
    for poly in ring.each():
        cell.shapes(activ).insert(poly)
    cell.shapes(activ).insert(db.DBox(2.0, 3.0, 5.0, 4.0))
    cell.shapes(layout.layer(*LAYERS["pSD"])).insert(db.DBox(1.9, 2.9, 5.1, 4.1))
    cell.shapes(layout.layer(*LAYERS["GatPoly"])).insert(db.DBox(3.3, 2.8, 3.7, 4.2))
    return cell


def ring_activ(box, gaps, order="as_drawn"):
    """The ring's Activ as polygons, less the gaps (x0, y0, x1, y1 boxes).

    order "wide_first" or "wide_last" puts the pieces beside the widest gap
    first or last in the file.
    """
    # Drawn side by side as rectangles, so that the order in the file is ours.
    x0, y0, x1, y1 = box
    w = RING_W_UM
    sides = [(x0, y0, x1, y0 + w), (x0, y1 - w, x1, y1),
             (x0, y0 + w, x0 + w, y1 - w), (x1 - w, y0 + w, x1, y1 - w)]
    pieces = []
    for side in sides:
        region = box_region(*side)
        for g in gaps:
            region -= box_region(*g)
        pieces += sorted(region.merged().each(), key=lambda p: p.bbox().left)
    if gaps and order != "as_drawn":
        widest = max(gaps, key=lambda g: g[2] - g[0])
        near = db.Region(db.DBox(*widest).enlarged(0.001, 0.001).to_itype(DBU))
        touches = lambda p: not (db.Region(p) & near).is_empty()
        pieces.sort(key=lambda p: (not touches(p)) if order == "wide_first" else touches(p))
    return pieces


def draw_ring(case, box=RING, gaps=(), m1_gaps=(), with_m1=True, with_cont=True, order="as_drawn"):
    x0, y0, x1, y1 = box
    for poly in ring_activ(box, gaps, order):
        case.shape("Activ", poly)
    case.region("pSD", frame(x0 - PSD_OVER_UM, y0 - PSD_OVER_UM, x1 + PSD_OVER_UM, y1 + PSD_OVER_UM,
                             RING_W_UM + 2 * PSD_OVER_UM))
    m1 = frame(x0 + M1_INSET_UM, y0 + M1_INSET_UM, x1 - M1_INSET_UM, y1 - M1_INSET_UM,
               RING_W_UM - 2 * M1_INSET_UM)
    for g in m1_gaps:
        m1 -= box_region(*g)
    if with_m1:
        case.region("Metal1", m1.merged())
    if with_cont:
        keep = m1 if with_m1 else frame(*box, RING_W_UM)
        for g in gaps:
            keep -= box_region(*g)
        for cx, cy in ring_centres(box):
            cut = box_region(cx - CONT_UM / 2, cy - CONT_UM / 2, cx + CONT_UM / 2, cy + CONT_UM / 2)
            if (cut - keep).is_empty():
                case.region("Cont", cut)


def ring_centres(box):
    """Centres of the Cont column along the ring's centre line."""
    x0, y0, x1, y1 = box
    c = RING_W_UM / 2
    n_x = int((x1 - x0 - 2 * RING_W_UM) / CONT_PITCH_UM)
    n_y = int((y1 - y0 - 2 * RING_W_UM) / CONT_PITCH_UM)
    out = []
    for i in range(n_x + 1):
        x = x0 + RING_W_UM + i * CONT_PITCH_UM
        out += [(x, y0 + c), (x, y1 - c)]
    for j in range(n_y + 1):
        y = y0 + RING_W_UM + j * CONT_PITCH_UM
        out += [(x0 + c, y), (x1 - c, y)]
    return out


def square(case, layer, x, y, size):
    case.shape(layer, db.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2))


def tie(case, name, x_um, y_um, reach_um, vias=True):
    """A Metal3 track labelled name from the ring's centre line out to reach_um."""
    if vias:
        for layer in ("Metal1", "Metal2"):
            square(case, layer, x_um, y_um, PAD_UM)
        square(case, "Via1", x_um, y_um, VIA_UM)
        square(case, "Via2", x_um, y_um, VIA_UM)
    lo, hi = sorted((x_um, reach_um))
    case.shape("Metal3", db.DBox(lo - PAD_UM / 2, y_um - PAD_UM / 2, hi + PAD_UM / 2, y_um + PAD_UM / 2))
    case.shape("Metal3.pin", db.DBox(reach_um - 0.15, y_um - 0.15, reach_um + 0.15, y_um + 0.15))
    case.label("Metal3.text", name, reach_um, y_um)


def vss_tie(case, vias=True, name="VSS"):
    tie(case, name, RING[2] - RING_W_UM / 2, (RING[1] + RING[3]) / 2, RING[2] + 2.0, vias)


def stack_to_top(case, x_um, y_um):
    """Every via of the stack on one point, TopMetal1 labelled VSS."""
    for layer in ("Metal2", "Metal3", "Metal4", "Metal5"):
        square(case, layer, x_um, y_um, PAD_UM)
    for via in ("Via1", "Via2", "Via3", "Via4", "TopVia1"):
        square(case, via, x_um, y_um, VIA_UM)
    square(case, "TopMetal1", x_um, y_um, 2.0)
    case.label("TopMetal1.text", "VSS", x_um, y_um)


def devices(case, n_at=(3.0, 3.0), p_at=(12.0, 3.0), p_first=True):
    order = [("dev_p", p_at), ("dev_n", n_at)] if p_first else [("dev_n", n_at), ("dev_p", p_at)]
    for name, (x, y) in order:
        case.place(name, x, y)


def standard(path, **ring_opts):
    case = Case()
    draw_ring(case, **ring_opts)
    vss_tie(case)
    devices(case)
    case.write(path)


def cases(out):
    p = lambda name: os.path.join(out, name + ".gds")
    gap_bottom = (10.0, -0.1, 10.005, RING_W_UM + 0.1)
    gap_top = (20.0, RING[3] - RING_W_UM - 0.1, 20.010, RING[3] + 0.1)
    standard(p("good"))
    standard(p("gap_5nm"), gaps=[gap_bottom])
    standard(p("gaps_wide_first"), gaps=[gap_bottom, gap_top], order="wide_first")
    standard(p("gaps_wide_last"), gaps=[gap_bottom, gap_top], order="wide_last")
    standard(p("m1_gap_5nm"), m1_gaps=[(-0.1, 8.0, RING_W_UM + 0.1, 8.005)])
    standard(p("no_m1"), with_m1=False)
    standard(p("no_cont"), with_cont=False)

    for name, n_at in (("outside_one", (33.0, 3.0)), ("outer_5nm", (RING[2] + 0.005, 3.0)),
                       ("inner_5nm", (RING_W_UM + 0.005, 3.0))):
        case = Case()
        draw_ring(case)
        vss_tie(case)
        devices(case, n_at=n_at)
        case.write(p(name))

    for name, p_first in (("outside_two_first", True), ("outside_two_last", False)):
        case = Case()
        draw_ring(case)
        vss_tie(case)
        devices(case, n_at=(33.0, 12.0), p_at=(33.0, 3.0), p_first=p_first)
        case.write(p(name))

    small = (2.0, 2.0, 7.0, 5.0)
    for name, big_first in (("rings_big_first", True), ("rings_big_last", False)):
        case = Case()
        if big_first:
            draw_ring(case)
        draw_ring(case, box=small, with_m1=False, with_cont=False)
        if not big_first:
            draw_ring(case)
        vss_tie(case)
        devices(case)
        case.write(p(name))

    case = Case()
    draw_ring(case)
    devices(case)
    case.write(p("no_label"))

    case = Case()
    draw_ring(case)
    vss_tie(case, vias=False)
    devices(case)
    case.write(p("label_elsewhere"))

    case = Case()
    draw_ring(case)
    vss_tie(case)
    tie(case, "VDC", RING[0] + RING_W_UM / 2, 10.0, RING[0] - 2.0)
    devices(case)
    case.write(p("shorted"))

    case = Case()
    draw_ring(case)
    stack_to_top(case, RING[2] - RING_W_UM / 2, 10.0)
    devices(case)
    case.write(p("stack_top"))

    case = Case()
    vss_tie(case)
    devices(case)
    case.write(p("no_ring"))

    with open(p("garbled"), "w") as fh:
        fh.write("this is not a GDS stream\n" * 20)


def main(argv):
    if len(argv) != 2:
        print("usage: guard_ring_cases.py DIR", file=sys.stderr)
        return 1
    os.makedirs(argv[1], exist_ok=True)
    cases(argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
