"""Common-centroid check of a matched array, read from the GDS that Magic writes.

    $PYTHON_EXE checks/centroid.py GDS CELL [DEVICE ...]

Units. A unit of device D is a placement, anywhere under CELL, of a cell
named CELL_unit_D (layout/tc_div.tcl names its unit cells so, e.g.
tc_div_unit_M3). Magic writes cell names into the GDS as they are, so the
name survives; instance names do not count. A unit cell that is in the GDS
but placed nowhere under CELL is a device with no units. DEVICE arguments
name devices that must be present.

Centroids. A unit's gate is GatPoly (5/0) AND Activ (1/0) of the unit cell
and everything under it, in CELL's coordinates. A device's centroid is the
area centroid of the gates of all its units. A device's offset is the
distance from its centroid to the mean centroid of the other devices; the
worst device has the largest (ties go to the first name). The array passes
when every two devices' centroids lie within one grid step (0.005 um) of
each other: centroid.spread_um, the largest such distance, is what is judged.

Prints `name = value` lines and ends with PASS or FAIL. Exit 0 on PASS and
1 on FAIL; an input that cannot be judged (no file, not a GDS, no such cell,
no devices, a device with no units or an odd count, a unit with no gate)
fails with a message naming it.
"""

import math
import os
import re
import sys

from gds_input import Unjudged, read_layout, top_cell

GATPOLY = (5, 0)
ACTIV = (1, 0)
LIMIT_UM = 0.005
# Distances are compared after rounding to this, so that the order in which
# areas are summed cannot decide a pass or the worst device.
ROUND_UM = 1e-6


def unit_cells(layout, cell):
    """Cell index -> device name, for every cell named CELL_unit_DEVICE."""
    pattern = re.compile(re.escape(cell) + r"_unit_(.+)$")
    found = {}
    for c in layout.each_cell():
        m = pattern.match(c.name)
        if m:
            found[c.cell_index()] = m.group(1)
    return found


def placements(layout, top, units):
    """(cell index, transformation to the top) of every unit under the top."""
    import klayout.db as db

    out = []

    def walk(cell, trans):
        for inst in cell.each_inst():
            for t in inst.cell_inst.each_cplx_trans():
                tt = trans * t
                if inst.cell_index in units:
                    out.append((inst.cell_index, tt))
                else:
                    walk(layout.cell(inst.cell_index), tt)

    walk(top, db.ICplxTrans())
    return out


def gate_region(layout, cell_index):
    import klayout.db as db

    cell = layout.cell(cell_index)
    poly = db.Region(cell.begin_shapes_rec(layout.layer(*GATPOLY)))
    activ = db.Region(cell.begin_shapes_rec(layout.layer(*ACTIV)))
    return (poly & activ).merged()


def moments(region):
    """Area and first moments (dbu^2, dbu^3) of a region, exactly in integers."""
    area2 = 0  # twice the area
    mx6 = 0  # six times the first moments
    my6 = 0
    for poly in region.each():
        for trap in poly.decompose_trapezoids():
            pts = list(trap.each_point())
            a2 = 0
            sx = 0
            sy = 0
            for (p, q) in zip(pts, pts[1:] + pts[:1]):
                cross = p.x * q.y - q.x * p.y
                a2 += cross
                sx += (p.x + q.x) * cross
                sy += (p.y + q.y) * cross
            if a2 < 0:
                a2, sx, sy = -a2, -sx, -sy
            area2 += a2
            mx6 += sx
            my6 += sy
    return area2, mx6, my6


def judge(gds, cell, wanted):
    layout = read_layout(gds)
    top = top_cell(layout, gds, cell)
    dbu = layout.dbu
    units = unit_cells(layout, cell)
    if not units:
        raise Unjudged(f"no unit cells named {cell}_unit_<device> in {gds}")

    local = {ci: gate_region(layout, ci) for ci in units}
    per_device = {name: [] for name in units.values()}
    for ci, trans in placements(layout, top, units):
        region = local[ci].transformed(trans)
        area2, mx6, my6 = moments(region)
        if area2 == 0:
            raise Unjudged(
                f"a unit of {units[ci]} ({layout.cell(ci).name}) under {cell} in {gds} has no gate (GatPoly AND Activ)"
            )
        per_device[units[ci]].append((area2, mx6, my6))

    for name in wanted:
        per_device.setdefault(name, [])
    for name in sorted(per_device):
        n = len(per_device[name])
        if n == 0:
            raise Unjudged(f"device {name} has no units under {cell} in {gds} (no placed cell {cell}_unit_{name})")
        if n % 2:
            raise Unjudged(f"device {name} has {n} units under {cell} in {gds}; common centroid needs an even count")

    centroids = {}
    for name, parts in per_device.items():
        a2 = sum(p[0] for p in parts)
        mx6 = sum(p[1] for p in parts)
        my6 = sum(p[2] for p in parts)
        # centroid = moment / area, with the factors 6 and 2 taken out
        centroids[name] = (mx6 / (3.0 * a2) * dbu, my6 / (3.0 * a2) * dbu, len(parts))

    names = sorted(centroids)
    offsets = {}
    for name in names:
        others = [centroids[o] for o in names if o != name]
        if not others:
            offsets[name] = 0.0
            continue
        mx = sum(c[0] for c in others) / len(others)
        my = sum(c[1] for c in others) / len(others)
        x, y, _ = centroids[name]
        offsets[name] = round(math.hypot(x - mx, y - my) / ROUND_UM) * ROUND_UM
    spread = 0.0
    for i, a in enumerate(names):
        for b in names[i + 1 :]:
            d = math.hypot(centroids[a][0] - centroids[b][0], centroids[a][1] - centroids[b][1])
            spread = max(spread, round(d / ROUND_UM) * ROUND_UM)
    worst = max(names, key=lambda n: (offsets[n], -names.index(n)))
    return centroids, offsets, spread, worst


def main(argv):
    if len(argv) < 3:
        print("usage: centroid.py GDS CELL [DEVICE ...]", file=sys.stderr)
        print("FAIL")
        return 1
    gds, cell, wanted = argv[1], argv[2], argv[3:]
    print(f"centroid.gds = {gds}")
    print(f"centroid.cell = {cell}")
    try:
        centroids, offsets, spread, worst = judge(gds, cell, wanted)
    except Unjudged as err:
        print(f"centroid.py: {err}", file=sys.stderr)
        print("FAIL")
        return 1
    print(f"centroid.limit_um = {LIMIT_UM:.4f}")
    print(f"centroid.devices = {len(centroids)}")
    for name in sorted(centroids):
        x, y, n = centroids[name]
        print(f"centroid.{name}.units = {n}")
        print(f"centroid.{name}.x_um = {x:.4f}")
        print(f"centroid.{name}.y_um = {y:.4f}")
        print(f"centroid.{name}.offset_um = {offsets[name]:.4f}")
    print(f"centroid.worst_device = {worst}")
    print(f"centroid.worst_offset_um = {offsets[worst]:.4f}")
    print(f"centroid.spread_um = {spread:.4f}")
    if spread <= LIMIT_UM + ROUND_UM / 2:
        print("PASS")
        return 0
    print(f"centroid.py: centroids of {cell} in {gds} lie {spread:.4f} um apart, over the {LIMIT_UM} um limit; worst device {worst}",
          file=sys.stderr)
    print("FAIL")
    return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
