# ==============================================================================
# rule_gds.py              Case layouts for the LU.b and wide-spacing checks
# ==============================================================================
# usage: python3 tests/cases/rule_gds.py FOLDER
# Each case is one GDS with one top cell named after the case. Lengths are in
# um on the kit's 5 nm grid, so "past" is one grid step beyond a limit.

import os
import sys

import klayout.db as db

STEP = 0.005

ACTIV     = (1, 0)
PSD       = (14, 0)
NWELL     = (31, 0)
NSD_BLOCK = (7, 21)

METALS = {
    # case   layer       space  width   run   neighbour
    "m1_e":  ((8, 0),    0.22,   0.30,   1.0,  0.2),
    "m1_f":  ((8, 0),    0.60,  10.0,   10.0,  0.2),
    "m2_e":  ((10, 0),   0.24,   0.39,   1.0,  0.2),
    "m2_f":  ((10, 0),   0.60,  10.0,   10.0,  0.2),
    "m3_e":  ((30, 0),   0.24,   0.39,   1.0,  0.2),
    "m3_f":  ((30, 0),   0.60,  10.0,   10.0,  0.2),
    "m4_e":  ((50, 0),   0.24,   0.39,   1.0,  0.2),
    "m4_f":  ((50, 0),   0.60,  10.0,   10.0,  0.2),
    "m5_e":  ((67, 0),   0.24,   0.39,   1.0,  0.2),
    "m5_f":  ((67, 0),   0.60,  10.0,   10.0,  0.2),
    "tm2":   ((134, 0),  5.00,   5.0,   50.0,  2.0),
}

if len(sys.argv) != 2:
    sys.exit("usage: python3 tests/cases/rule_gds.py FOLDER")
out = sys.argv[1]
os.makedirs(out, exist_ok=True)


def write(name, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, (left, bottom, right, top) in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))
    layout.write(os.path.join(out, name + ".gds"))


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------
# The tie is a 1 um square of p+ active at the origin, and every N+ square is
# placed by its far edge or corner, which must lie within 20 um of a tie.

tie = [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.1, -0.1, 1.1, 1.1))]


def nplus(left, bottom, right=None, top=None):
    return [(ACTIV, (left, bottom, left + 1 if right is None else right, bottom + 1 if top is None else top))]


write("lu_axis_at", tie + nplus(20, 0))
write("lu_axis_past", tie + nplus(20 + STEP, 0))

# Corner to corner at 19.990 um and 20.004 um, then at 19.986 um and 20.008 um
# in a direction of 36.9 degrees, between the corners of the 256-gon
write("lu_diagonal_inside", tie + nplus(14.135, 14.135))
write("lu_diagonal_past", tie + nplus(14.145, 14.145))
write("lu_angle_inside", tie + nplus(15.99, 11.99))
write("lu_angle_past", tie + nplus(16.005, 12.005))

write("lu_part", tie + nplus(11, 0, 31, 1))
write("lu_no_tie", nplus(21, 0))
write("lu_nwell", tie + nplus(41, 0) + [(NWELL, (40, -1, 43, 2))])
write("lu_nsd_block", tie + nplus(41, 0) + [(NSD_BLOCK, (40.9, -0.1, 42.1, 1.1))])

# P+ active in an n-well is no tie
write("lu_pplus_in_nwell", tie + nplus(31, 0) + [(ACTIV, (26, 0, 27, 1)), (PSD, (25.9, -0.1, 27.1, 1.1)),
                                                 (NWELL, (25, -1, 28, 2))])

# Ties at 15 um and 25 um, the nearer one on either side
far_tie = [(ACTIV, (41, 0, 42, 1)), (PSD, (40.9, -0.1, 42.1, 1.1))]
write("lu_near_left", tie + nplus(16, 0) + far_tie)
write("lu_near_right", tie + nplus(25, 0) + far_tie)

# An N+ bar between two ties, whose middle is 20 um from both or just past
write("lu_between", tie + nplus(2, 0, 40, 1) + far_tie)
moved_tie = [(ACTIV, (41.01, 0, 42.01, 1)), (PSD, (40.91, -0.1, 42.11, 1.1))]
write("lu_between_past", tie + nplus(2, 0, 40, 1) + moved_tie)

# Kit npn13G2 with its own tie ring
kit = db.Layout()
kit.read(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds"))
layout = db.Layout()
layout.dbu = kit.dbu
layout.create_cell("npn13G2").copy_tree(kit.cell("npn13G2"))
layout.write(os.path.join(out, "lu_npn13G2.gds"))

# ------------------------------------------------------------------------------
# Wide spacing
# ------------------------------------------------------------------------------
# A wide line at x = 0 and a narrow neighbour to its right. In "past" every
# value is one step beyond its limit, and each other case takes one of them
# back to the limit.

for case, (layer, space, width, run, neighbour) in METALS.items():
    length = run + 2.0
    for variant, (line, gap, overlap) in {
        "past":     (width + STEP, space - STEP, run + STEP),
        "space_at": (width + STEP, space,        run + STEP),
        "width_at": (width,        space - STEP, run + STEP),
        "run_at":   (width + STEP, space - STEP, run),
    }.items():
        write(f"{case}_{variant}", [(layer, (0, 0, line, length)),
                                    (layer, (line + gap, 1, line + gap + neighbour, 1 + overlap))])

# Metal1 on other sides, two wide lines, and a notch inside one polygon
metal1 = (8, 0)
write("m1_e_below", [(metal1, (0, 0, 3, 0.305)), (metal1, (1, -0.215 - 0.2, 2.005, -0.215))])
write("m1_e_both_sides", [(metal1, (0, 0, 0.305, 3)), (metal1, (0.52, 1, 0.72, 2.005)),
                          (metal1, (-0.415, 1, -0.215, 2.005))])
write("m1_e_wide_pair", [(metal1, (0, 0, 0.305, 3)), (metal1, (0.52, 0, 0.825, 3))])
metal2 = METALS["m2_e"][0]
write("m2_e_notch", [(metal2, (0, 0, 0.395, 3)), (metal2, (0.63, 0, 1.025, 3)), (metal2, (0, -0.4, 1.025, 0))])

# ------------------------------------------------------------------------------
# Inputs that must be refused
# ------------------------------------------------------------------------------

layout = db.Layout()
for name in ("first", "second"):
    layout.create_cell(name).shapes(layout.layer(*metal1)).insert(db.DBox(0, 0, 1, 1))
layout.write(os.path.join(out, "two_tops.gds"))

db.Layout().write(os.path.join(out, "no_cell.gds"))

with open(os.path.join(out, "m1_e_past.gds"), "rb") as source:
    whole = source.read()
with open(os.path.join(out, "truncated.gds"), "wb") as target:
    target.write(whole[:len(whole) // 2])
with open(os.path.join(out, "garbled.gds"), "w") as target:
    target.write("not a stream file\n")

print(f"rule_gds: {len(os.listdir(out))} files in {out}")
