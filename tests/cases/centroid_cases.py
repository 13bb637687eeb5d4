"""Writes the GDS cases of tests/centroid.test into a folder (KLayout Python).

    $PYTHON_EXE tests/cases/centroid_cases.py DIR

Each case is a top cell "arr" with unit cells arr_unit_<device>, drawn as
checks/centroid.py expects them from layout/tc_div.tcl: a gate of GatPoly
over Activ, off the unit's origin so that orientation matters; even rows in
orientation 0 running A B C, odd rows turned by 180 degrees running C B A.

    centred       three devices of two units each, centroids equal
    off_5nm       device C moved 0.005 um (one grid step): passes
    off_10nm      device C moved 0.010 um: fails, C worst
    worst_first   as off_10nm with C's units written first
    worst_last    as off_10nm with C's units written last
    worst_named   as off_10nm with the moved device named A (first by name)
    odd           device B with three units
    unplaced      a cell arr_unit_D that is placed nowhere
    no_gate       device C's unit cell without Activ
    no_units      no cell named arr_unit_*
    garbled.gds   text, not GDS
"""

import os
import sys

import klayout.db as db

GATPOLY = (5, 0)
ACTIV = (1, 0)
DBU = 0.001
PITCH_X_UM = 6.0
PITCH_Y_UM = 5.0


def unit_cell(layout, name, with_activ=True):
    cell = layout.create_cell(name)
    poly = layout.layer(*GATPOLY)
    activ = layout.layer(*ACTIV)
    # Gate 1.0 x 0.5 um at (0.3, 0.2) from the origin; poly runs past the Activ.
    cell.shapes(poly).insert(db.DBox(0.3, -0.1, 1.3, 0.9))
    if with_activ:
        cell.shapes(activ).insert(db.DBox(-0.2, 0.2, 1.8, 0.7))
    return cell


def array(path, devices=("A", "B", "C"), rows=2, moved=None, shift_um=0.0,
          moved_at=None, extra_units=None, unplaced=None, no_gate=None):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("arr")
    cells = {d: unit_cell(layout, f"arr_unit_{d}", with_activ=(d != no_gate)) for d in devices}
    if unplaced:
        unit_cell(layout, f"arr_unit_{unplaced}")
    placed = []
    for r in range(rows):
        order = list(devices) if r % 2 == 0 else list(reversed(devices))
        for c, d in enumerate(order):
            x = c * PITCH_X_UM + (shift_um if d == moved else 0.0)
            y = r * PITCH_Y_UM
            rot = 2 if r % 2 else 0  # 180 degrees on odd rows
            placed.append((d, db.DCplxTrans(1.0, 90.0 * rot, False, x, y)))
    if extra_units:
        for d in extra_units:
            placed.append((d, db.DCplxTrans(1.0, 0.0, False, 0.0, rows * PITCH_Y_UM)))
    # Python's sort is stable: the other units keep their order.
    if moved_at == "first":
        placed.sort(key=lambda p: p[0] != moved)
    elif moved_at == "last":
        placed.sort(key=lambda p: p[0] == moved)
    for d, t in placed:
        top.insert(db.DCellInstArray(cells[d].cell_index(), t))
    layout.write(path)


def no_units(path):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("arr")
    other = unit_cell(layout, "arr_device_A")
    top.insert(db.DCellInstArray(other.cell_index(), db.DCplxTrans()))
    layout.write(path)


def main(argv):
    if len(argv) != 2:
        print("usage: centroid_cases.py DIR", file=sys.stderr)
        return 1
    out = argv[1]
    os.makedirs(out, exist_ok=True)
    p = lambda name: os.path.join(out, name + ".gds")
    array(p("centred"))
    array(p("off_5nm"), moved="C", shift_um=0.005)
    array(p("off_10nm"), moved="C", shift_um=0.010)
    array(p("worst_first"), moved="C", shift_um=0.010, moved_at="first")
    array(p("worst_last"), moved="C", shift_um=0.010, moved_at="last")
    array(p("worst_named"), moved="A", shift_um=0.010)
    array(p("odd"), extra_units=["B"])
    array(p("unplaced"), unplaced="D")
    array(p("no_gate"), no_gate="C")
    no_units(p("no_units"))
    with open(p("garbled"), "w") as fh:
        fh.write("this is not a GDS stream\n" * 20)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
