# ==============================================================================
# gds_boxes.py             Prints the boxes of one layer of a GDS
# ==============================================================================
# klayout -b -r tests/gds_boxes.py -rd gds=FILE -rd layer=128/0
# One line per shape, in the cell that holds it: CELL X1 Y1 X2 Y2 in um.

import sys

import klayout.db as db

if "gds" not in globals() or "layer" not in globals():
    print("gds_boxes: give -rd gds=FILE -rd layer=L/D", file=sys.stderr)
    sys.exit(1)

layout = db.Layout()
layout.read(globals()["gds"])
number, datatype = (int(part) for part in globals()["layer"].split("/"))
index = layout.find_layer(number, datatype)
if index is None:
    sys.exit(0)
for cell in layout.each_cell():
    for shape in cell.shapes(index).each():
        box = shape.bbox()
        print(f"{cell.name} {box.left * layout.dbu:.3f} {box.bottom * layout.dbu:.3f} "
              f"{box.right * layout.dbu:.3f} {box.top * layout.dbu:.3f}")
