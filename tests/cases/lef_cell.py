import json
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "layout"))
import lef  # noqa: E402

CASE, OUT = sys.argv[1], Path(sys.argv[2])

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("lef_probe")
via = layout.create_cell("probe_via")


def layer(number, purpose=0):
    return layout.layer(number, purpose)


def box(cell, number, x1, y1, x2, y2, purpose=0):
    cell.shapes(layer(number, purpose)).insert(db.DBox(x1, y1, x2, y2))


def label(name, x, y, purpose=25):
    top.shapes(layer(134, purpose)).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


# 20 by 10 um of active sets the size, no metal reaches its corner
box(top, 1, 0, 0, 20, 10)

# pin a on topmetal2, a stack in a subcell adds to its shape
box(top, 134, 0, 0, 4, 4)
box(via, 134, 3, 1, 6, 3)
box(via, 126, 3, 1, 6, 3)
top.insert(db.CellInstArray(via.cell_index(), db.Trans()))
if CASE != "unlabelled":
    label("a", 2, 2)

# pin b, its text on the drawing layer
box(top, 134, 10, 6, 14, 10)
if CASE not in ("missing", "unlabelled"):
    label("b", 12, 8, purpose=0)

# an unlabelled topmetal2 plate, an l of metal2 and a metal1 strap with a metal1 pin shape
box(top, 134, 10, 0, 14, 4)
box(top, 10, 1, 5, 9, 6)
box(top, 10, 8, 5, 9, 9)
box(top, 8, 0.5, 7, 5, 7.5)
box(top, 8, 4.5, 7, 6, 7.5, purpose=2)

if CASE == "stray":
    label("c", 7, 9)
if CASE == "shared":
    label("d", 1, 1)

abstract = lef.abstract(layout)
lef.write(layout, OUT)
print(json.dumps(abstract))
