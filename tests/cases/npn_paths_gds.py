# ==============================================================================
# npn_paths_gds.py         Case layouts for the npn path estimate
# ==============================================================================
# usage: python3 tests/cases/npn_paths_gds.py FOLDER
# Each case is one GDS whose top cell is named after the case. Lengths are in
# um.

import os
import sys

import klayout.db as db

METAL1      = (8, 0)
METAL1_PIN  = (8, 2)
METAL1_TEXT = (8, 25)
METAL2      = (10, 0)
METAL2_TEXT = (10, 25)
VIA1        = (19, 0)
CONT        = (6, 0)
GATPOLY     = (5, 0)
POLYRES     = (128, 0)
EMWIND      = (33, 0)

BIAS_OFFSET = 12.0

if len(sys.argv) != 2:
    sys.exit("usage: python3 tests/cases/npn_paths_gds.py FOLDER")
out = sys.argv[1]
os.makedirs(out, exist_ok=True)


def box(cell, layer, left, bottom, right, top, trans=db.DCplxTrans()):
    cell.shapes(cell.layout().layer(*layer)).insert(db.DBox(left, bottom, right, top).transformed(trans))


def cut(cell, layer, x, y, side):
    box(cell, layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def label(cell, layer, text, x, y):
    cell.shapes(cell.layout().layer(*layer)).insert(db.DText(text, x, y))


# Fake npn13G2
# The emitter Metal1 is as tall as the bar that leaves it, and the tie ring has
# a gap on the right for that bar.
def unit_cell(layout):
    cell = layout.create_cell("npn13G2")
    box(cell, EMWIND, -0.035, -0.45, 0.035, 0.45)
    box(cell, METAL1, -0.35, -0.5, 0.35, 0.5)
    box(cell, METAL1, -0.5, 0.8, 0.5, 1.04)
    box(cell, METAL1, -0.5, -1.04, 0.5, -0.8)
    ring = (db.Region(db.Box(-3000, -3000, 3000, 3000)) - db.Region(db.Box(-2500, -2500, 2500, 2500))
            - db.Region(db.Box(2500, -600, 3000, 600)))
    cell.shapes(layout.layer(*METAL1)).insert(ring)
    return cell


# Resistor strip whose near head has its cut row at the origin and whose body
# runs up from it
def strip(cell, trans, cuts, length=10.0):
    far = 0.46 + length
    for layer, left, bottom, right, top in (
        (GATPOLY, -0.5,  -0.2,           0.5,  0.23),
        (POLYRES, -0.5,  0.23,           0.5,  0.23 + length),
        (GATPOLY, -0.5,  0.23 + length,  0.5,  far + 0.2),
        (METAL1,  -0.48, -0.3,           0.48, 0.3),
        (METAL1,  -0.48, far - 0.3,      0.48, far + 0.3),
    ):
        box(cell, layer, left, bottom, right, top, trans)
    spread = 0.34 if cuts == 3 else 0.17
    for row in (0.0, far):
        for position in range(cuts):
            x = -spread + 2 * spread * position / (cuts - 1)
            box(cell, CONT, x - 0.08, row - 0.08, x + 0.08, row + 0.08, trans)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
# Q1 (E1) sits at the origin and Q2 (E2, turned by 180 degrees) at x = 2L, and
# a Metal1 bar 1 um wide joins their emitters. The top cell's VSS pin sits on
# that bar at x = L, so the return is two bars of L squares in parallel. Each
# collector rises on a Via1 into a Metal2 bar 1 um wide, which runs D um to a
# Via1 over the middle cut of its resistor head. Q3 (NQ, the bias unit) and a
# dummy Q4 have their emitters on the pin from above and below, and the tie
# rings of Q1 and Q2 are strapped to those emitter bars, so none of them lies
# on the return's path unless it is taken for a terminal.

def bench(name, half=60.0, e1_run=100.0, e2_run=50.0, bias_run=20.0, e2_units=True, e1_head=True,
          e1_open=False, top_pin="bar"):
    layout = db.Layout()
    layout.dbu = 0.001
    unit = unit_cell(layout)
    cell = layout.create_cell("bench")

    def place(x, y, angle):
        cell.insert(db.DCellInstArray(unit.cell_index(), db.DCplxTrans(1, angle, False, x, y)))
        return db.DCplxTrans(1, angle, False, x, y)

    # Units, with every terminal of the dummy on its emitter
    place(0, 0, 0)
    if e2_units:
        place(2 * half, 0, 180)
    place(half, BIAS_OFFSET, 270)
    dummy = place(half, -BIAS_OFFSET, 90)
    box(cell, METAL1, 0.35, -1.04, 1.0, 1.04, dummy)

    # Emitters, tie-ring straps and the VSS label of the bench
    box(cell, METAL1, 0, -0.5, 2 * half, 0.5)
    box(cell, METAL1, half - 0.5, 0.5, half + 0.5, BIAS_OFFSET)
    box(cell, METAL1, half - 0.5, -BIAS_OFFSET, half + 0.5, -0.5)
    box(cell, METAL1, 2.75, 1.5, half, 2.5)
    box(cell, METAL1, half, -2.5, 2 * half - 2.75, -1.5)
    label(cell, METAL1_TEXT, "VSS", half / 2, 0)

    # E1, E2 and NQ
    for net, x, y, run, angle, cuts, head in (
        ("E1", 0, 0.92, e1_run, 0, 3, e1_head),
        ("E2", 2 * half, -0.92, e2_run, 180, 2, True),
        ("NQ", half + 0.92, BIAS_OFFSET, bias_run, 270, 3, True),
    ):
        along = db.DCplxTrans(1, angle, False, x, y)
        end = along * db.DPoint(0, run)
        at_head = db.DCplxTrans(1, angle, False, end.x, end.y)
        cut(cell, VIA1, x, y, 0.19)
        cut(cell, VIA1, end.x, end.y, 0.19)
        if e1_open and net == "E1":
            pieces = ((-0.5, run / 2 - 0.5), (run / 2 + 0.5, run + 0.5))
        else:
            pieces = ((-0.5, run + 0.5),)
        for start, stop in pieces:
            box(cell, METAL2, -0.5, start, 0.5, stop, along)
            middle = along * db.DPoint(0, (start + stop) / 2)
            label(cell, METAL2_TEXT, net, middle.x, middle.y)
        if head:
            strip(cell, at_head, cuts)
        else:
            box(cell, METAL1, -0.48, -0.3, 0.48, 0.3, at_head)

    # Top cell with its own VSS pin
    top = layout.create_cell(name)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans()))
    if top_pin == "bar":
        box(top, METAL1_PIN, half - 0.5, -0.5, half + 0.5, 0.5)
        label(top, METAL1_TEXT, "VSS", half, 0)
    elif top_pin == "apart":
        box(top, METAL1, -10.5, -10.5, -9.5, -9.5)
        box(top, METAL1_PIN, -10.5, -10.5, -9.5, -9.5)
        label(top, METAL1_TEXT, "VSS", -10, -10)
    layout.write(os.path.join(out, name + ".gds"))


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
# The limit cases set L so that 0.110 * L / 2 is 4.95 and 5.05 ohm.

bench("hand")
bench("swapped", e1_run=50.0, e2_run=100.0)
bench("limit_inside", half=90.0)
bench("limit_past", half=91.82)
bench("no_e2_units", e2_units=False)
bench("no_head", e1_head=False)
bench("no_top_pin", top_pin=None)
bench("zero_length", e1_run=0.0)
bench("apart", top_pin="apart")
bench("e1_open", e1_open=True)

layout = db.Layout()
for name in ("first", "second"):
    layout.create_cell(name).shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
layout.write(os.path.join(out, "two_tops.gds"))

with open(os.path.join(out, "garbled.gds"), "w") as target:
    target.write("not a stream file\n")

print(f"npn_paths_gds: {len(os.listdir(out))} files in {out}")
