# ------------------------------------------------------------------------
# draw_cases.py
# Case layouts for the own rule scripts
# ------------------------------------------------------------------------
#
# Every case is written to OUTDIR/NAME.gds with the top cell NAME.
# Coordinates are in um.

import os
import sys

import klayout.db as db

# Layer numbers are copied from the layer table of the rules document,
# not read from the kit's map, so a misread map fails the cases
LAYERS = {
    "activ":  (1, 0),
    "nsd":    (7, 0),
    "metal1": (8, 0),
    "metal2": (10, 0),
    "psd":    (14, 0),
    "ind":    (27, 0),
    "metal3": (30, 0),
    "nwell":  (31, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "tm2":    (134, 0),
}

METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]


# ---------------------------------------------------------------- LU.b

def tie(x1, y1, x2, y2):
    return [("activ", x1, y1, x2, y2), ("psd", x1, y1, x2, y2)]


def nplus(x1, y1, x2, y2):
    return [("activ", x1, y1, x2, y2)]


# Tie at x from -2 to 0, N+ area 1 um wide whose far side is FAR from it
def tie_and_nplus(far, y=0.0):
    return tie(-2.0, y - 5.0, 0.0, y + 15.0) + nplus(far - 1.0, y, far, y + 10.0)


LU_B = {
    "lu_b_19p9":           tie_and_nplus(19.9),
    "lu_b_20p1":           tie_and_nplus(20.1),
    "lu_b_near_first":     tie_and_nplus(5.0) + tie_and_nplus(15.0, y=100.0),
    "lu_b_far_first":      tie_and_nplus(15.0) + tie_and_nplus(5.0, y=100.0),
    "lu_b_diagonal":       tie(-2.0, -2.0, 0.0, 0.0) + nplus(10.0, 10.0, 12.0, 12.0),
    "lu_b_nwell":          tie_and_nplus(5.0) + nplus(29.0, 0.0, 30.0, 10.0)
                           + [("nwell", 27.0, -2.0, 32.0, 12.0)],
    "lu_b_tie_in_nwell":   tie_and_nplus(25.0) + tie(27.0, 0.0, 28.0, 10.0)
                           + [("nwell", 26.0, -2.0, 29.0, 12.0)],
    "lu_b_no_tie":         nplus(0.0, 0.0, 1.0, 10.0),
}


# ---------------------------------------------------------------- wide lines

# Line of WIDTH from x = X, and a neighbour of NEIGHBOUR width at SPACE
# to its right over RUN
def line_pair(layer, width, space, run, x=0.0, neighbour=0.2, height=5.0, start=1.0):
    return [(layer, x, 0.0, x + width, height),
            (layer, x + width + space, start, x + width + space + neighbour, start + run)]


def on_metals(width, space, run, layers, **options):
    shapes = []
    for layer in layers:
        shapes += line_pair(layer, width, space, run, **options)
    return shapes


WIDE = {
    "m1_e_0p22":       line_pair("metal1", 0.31, 0.22, 1.1),
    "m1_e_0p21":       line_pair("metal1", 0.31, 0.21, 1.1),
    "m1_e_not_wide":   line_pair("metal1", 0.30, 0.21, 1.1),
    "m1_e_run_1um":    line_pair("metal1", 0.31, 0.21, 1.0),
    "m1_e_two_wide":   line_pair("metal1", 0.31, 0.21, 1.1, neighbour=0.31),
    "m1_e_near_first": line_pair("metal1", 0.31, 0.25, 1.1)
                       + line_pair("metal1", 0.31, 0.30, 1.1, x=20.0),
    "m1_e_far_first":  line_pair("metal1", 0.31, 0.30, 1.1)
                       + line_pair("metal1", 0.31, 0.25, 1.1, x=20.0),

    # A 0.31 um wide line with an arm to the right, and a line 0.21 um
    # above the arm over 1.7 um
    "m1_e_narrow_arm": [("metal1", 0.0, 0.0, 0.31, 5.0), ("metal1", 0.31, 2.0, 3.0, 2.2),
                        ("metal1", 0.8, 2.41, 2.5, 2.61)],
    "m1_e_wide_arm":   [("metal1", 0.0, 0.0, 0.31, 5.0), ("metal1", 0.31, 2.0, 3.0, 2.31),
                        ("metal1", 0.8, 2.52, 2.5, 2.72)],

    "mn_e_0p24":       on_metals(0.40, 0.24, 1.1, METALS[1:]),
    "mn_e_0p23":       on_metals(0.40, 0.23, 1.1, METALS[1:]),
    "mn_e_not_wide":   on_metals(0.39, 0.23, 1.1, METALS[1:]),

    "f_0p60":          on_metals(10.01, 0.60, 10.5, METALS, neighbour=0.5, height=12.0, start=0.5),
    "f_0p59":          on_metals(10.01, 0.59, 10.5, METALS, neighbour=0.5, height=12.0, start=0.5),
    "f_not_wide":      on_metals(10.00, 0.59, 10.5, METALS, neighbour=0.5, height=12.0, start=0.5),
    "f_run_10um":      on_metals(10.01, 0.59, 10.0, METALS, neighbour=0.5, height=12.0, start=0.5),

    "tm2_5p0":         line_pair("tm2", 5.01, 5.00, 50.5, neighbour=2.0, height=60.0, start=2.0),
    "tm2_4p99":        line_pair("tm2", 5.01, 4.99, 50.5, neighbour=2.0, height=60.0, start=2.0),
    "tm2_not_wide":    line_pair("tm2", 5.00, 4.99, 50.5, neighbour=2.0, height=60.0, start=2.0),
    "tm2_run_50um":    line_pair("tm2", 5.01, 4.99, 50.0, neighbour=2.0, height=60.0, start=2.0),
    "tm2_in_ind":      line_pair("tm2", 5.01, 4.99, 50.5, neighbour=2.0, height=60.0, start=2.0)
                       + [("ind", -1.0, -1.0, 6.0, 61.0)],
}


# ---------------------------------------------------------------- writing

def write(folder, name, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, x1, y1, x2, y2 in shapes:
        index = layout.layer(*LAYERS[layer])
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(os.path.join(folder, name + ".gds"))


def main():
    if len(sys.argv) != 2:
        sys.stderr.write("usage: draw_cases.py OUTDIR\n")
        sys.exit(2)
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)
    for name, shapes in {**LU_B, **WIDE}.items():
        write(folder, name, shapes)
        print(name)


if __name__ == "__main__":
    main()
