# ==============================================================================
# views_cell.py            Writes the small GDS of the LEF tests
# ==============================================================================
# python3 tests/cases/views_cell.py OUT.gds
# Cell views_cell: Metal1 and Metal2 plates, and two Metal3 wires that end
# in the pin shapes of A and B on the top edge.

import sys

import klayout.db as db

if len(sys.argv) != 2:
    print("usage: views_cell.py OUT.gds", file=sys.stderr)
    sys.exit(2)

layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("views_cell")


def paint(layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))


paint((8, 0), 0.0, 0.0, 6.0, 4.0)
paint((10, 0), 0.5, 0.5, 5.5, 1.0)
for name, x in (("A", 1.0), ("B", 3.0)):
    paint((30, 0), x, 0.5, x + 0.5, 6.0)
    paint((30, 2), x, 5.0, x + 0.5, 6.0)
    cell.shapes(layout.layer(30, 25)).insert(db.DText(name, x + 0.25, 5.5))
layout.write(sys.argv[1])
