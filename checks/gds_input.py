"""The inputs the project's layout checks share (checks/centroid.py,
checks/guard_ring.py): a GDS file read by KLayout and one cell of it. An
input that cannot be judged raises Unjudged with a sentence naming it; a
check never passes on it.
"""

import os


class Unjudged(Exception):
    """The input cannot be judged; the message names it."""


def read_layout(gds):
    """The GDS file as a KLayout layout."""
    import klayout.db as db

    if not os.path.isfile(gds):
        raise Unjudged(f"GDS file {gds} does not exist")
    # KLayout guesses the format, and would take some text files for CIF or
    # DXF; a GDS stream opens with a HEADER record (length 6, type 0x0002).
    with open(gds, "rb") as fh:
        head = fh.read(4)
    if len(head) < 4 or head[2:4] != b"\x00\x02":
        raise Unjudged(f"{gds} cannot be read as GDS: it does not start with a GDS header record")
    layout = db.Layout()
    try:
        layout.read(gds)
    except Exception as err:  # KLayout raises RuntimeError for any bad stream
        raise Unjudged(f"{gds} cannot be read as GDS: {err}") from None
    return layout


def top_cell(layout, gds, cell):
    """The cell named CELL of the layout read from GDS."""
    top = layout.cell(cell)
    if top is None:
        raise Unjudged(f"cell {cell} is not in {gds}")
    return top
