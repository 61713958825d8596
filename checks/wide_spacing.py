# ==============================================================================
# wide_spacing.py          Spacing beside wide metal lines on one GDS
# ==============================================================================
# usage: python3 checks/wide_spacing.py GDS LAYERS
# LAYERS is the kit's stream map (sg13g2.map) or its layer properties.

import sys

import klayout.db as db

import gds_input

# A line is wide when it is wider than WIDTH, and the run must exceed RUN (um)
RULES = (
    # rule     layer        space  width   run
    ("M1.e",   "Metal1",    0.22,   0.30,   1.0),
    ("M1.f",   "Metal1",    0.60,  10.0,   10.0),
    ("M2.e",   "Metal2",    0.24,   0.39,   1.0),
    ("M2.f",   "Metal2",    0.60,  10.0,   10.0),
    ("M3.e",   "Metal3",    0.24,   0.39,   1.0),
    ("M3.f",   "Metal3",    0.60,  10.0,   10.0),
    ("M4.e",   "Metal4",    0.24,   0.39,   1.0),
    ("M4.f",   "Metal4",    0.60,  10.0,   10.0),
    ("M5.e",   "Metal5",    0.24,   0.39,   1.0),
    ("M5.f",   "Metal5",    0.60,  10.0,   10.0),
    ("TM2.bR", "TopMetal2", 5.00,   5.0,   50.0),
)


def fail(message):
    gds_input.fail("wide_spacing", message)


# Inputs and the flat top cell
if len(sys.argv) != 3:
    fail("usage: python3 checks/wide_spacing.py GDS LAYERS")
gds_path, map_path = sys.argv[1:]
layers = gds_input.read_layers("wide_spacing", map_path)
for name in sorted({rule[1] for rule in RULES}):
    if name + ".drawing" not in layers:
        fail(f"{name}.drawing: not in the layer map {map_path}")
layout, top = gds_input.flat_top("wide_spacing", gds_path)

# Checks
# A separation check from the metal to its wide part skips a wide neighbour
# that lies in both inputs, so the wide part is also checked against itself.
count = 0
for rule, name, space, width, run in RULES:
    metal = db.Region(top.shapes(layout.layer(*layers[name + ".drawing"]))).merged()
    half = round(width / 2 / layout.dbu)
    wide = metal.sized(-half).sized(half)
    limit = round(space / layout.dbu)
    longer = round(run / layout.dbu) + 1
    euclidian = db.Metrics.Euclidian
    pairs = metal.separation_check(wide, limit, False, euclidian, None, longer, None)
    pairs += wide.space_check(limit, False, euclidian, None, longer, None)
    for polygon in pairs.polygons().merged().each():
        box = polygon.bbox().to_dtype(layout.dbu)
        print(f"{rule} at ({box.left:.3f}, {box.bottom:.3f})-({box.right:.3f}, {box.top:.3f}) um: "
              f"space below {space:g} um beside a {name} line wider than {width:g} um")
        count += 1

print(f"wide_spacing: {count} violations in {top.name}")
sys.exit(1 if count else 0)
