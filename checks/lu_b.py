# ==============================================================================
# lu_b.py                  Latch-up rule LU.b on one GDS
# ==============================================================================
# usage: python3 checks/lu_b.py GDS LAYERS
# LAYERS must be the kit's layer properties (sg13g2.lyp). The kit's stream map
# (sg13g2.map) holds only the metals and vias, so it is refused here.

import math
import sys

import klayout.db as db

import gds_input

REACH = 20.0
CIRCLE_POINTS = 256


def fail(message):
    gds_input.fail("lu_b", message)


# Inputs and the flat top cell
if len(sys.argv) != 3:
    fail("usage: python3 checks/lu_b.py GDS LAYERS")
gds_path, map_path = sys.argv[1:]
layers = gds_input.read_layers("lu_b", map_path)
layout, top = gds_input.flat_top("lu_b", gds_path)


def region(name):
    if name not in layers:
        fail(f"{name}: not in the layer map {map_path}")
    return db.Region(top.shapes(layout.layer(*layers[name])))


# N+ and ties
# Derivation: nact_fet and ptap of the common derivations in the kit's KLayout DRC deck
activ = region("Activ.drawing")
psd = region("pSD.drawing")
well = region("NWell.drawing") + region("PWell.block")
nplus = activ - (psd + region("nSD.block")) - well
ties = (activ & psd) - well

# Reach of the ties
# The ties grow by a 256-gon inside the 20 um circle, so the reach is Euclidean
# and at most 1.5 nm short, and only the part out of reach is flagged. The kit
# deck grows them in octagons and flags whole N+ shapes instead. That growth is
# slow, so N+ inside the chamfered sizing, which lies within the circle, is
# dropped first and only ties near the rest are grown.
reach = round(REACH / layout.dbu)
candidates = nplus - ties.sized(reach, 0)
near = ties.interacting(candidates.sized(reach))
circle = db.Polygon([db.Point(round(reach * math.cos(2 * math.pi * step / CIRCLE_POINTS)),
                              round(reach * math.sin(2 * math.pi * step / CIRCLE_POINTS)))
                     for step in range(CIRCLE_POINTS)])
far = (candidates - near.minkowski_sum(circle)).merged()

# Report
for polygon in far.each():
    box = polygon.bbox().to_dtype(layout.dbu)
    print(f"LU.b at ({box.left:.3f}, {box.bottom:.3f})-({box.right:.3f}, {box.top:.3f}) um: "
          f"N+ farther than {REACH:g} um from a substrate tie")
print(f"lu_b: {far.count()} violations in {top.name}")
sys.exit(1 if far.count() else 0)
