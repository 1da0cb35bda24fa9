# ------------------------------------------------------------------------
# wide_spacing.py
# Space beside wide metal lines, M1.e to TM2.bR
# ------------------------------------------------------------------------
#
# SG13G2 Layout Rules Rev. 0.4, section 5.16 (Metal1) rules M1.e and
# M1.f, section 5.17 (Metal(n=2-5)) rules Mn.e and Mn.f, and section 5.25
# (TopMetal2) rule TM2.bR with its note 1 (not checked within IND regions).
#
# A line is wide where a square wider than the width limit fits inside the
# metal. Shrinking by half the limit and growing back keeps exactly those
# parts, as the kit's deck does. Only the outline of the parts kept counts
# as the side of the wide line, so a narrow arm or stub of a wide polygon
# is not wide. The space is measured square to the two facing edges, and
# the parallel run is the overlap of their projections.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import layout_input
from layout_input import RuleError, db

USAGE = "usage: wide_spacing.py GDS TOPCELL [--map LYP]"

# ---------------------------------------------------------------- rules

RULES = [
    # rule     layer                wider than  run over  space (um)
    ("M1.e",   "Metal1.drawing",     0.30,       1.0,     0.22),
    ("M1.f",   "Metal1.drawing",    10.0,       10.0,     0.60),
    ("M2.e",   "Metal2.drawing",     0.39,       1.0,     0.24),
    ("M2.f",   "Metal2.drawing",    10.0,       10.0,     0.60),
    ("M3.e",   "Metal3.drawing",     0.39,       1.0,     0.24),
    ("M3.f",   "Metal3.drawing",    10.0,       10.0,     0.60),
    ("M4.e",   "Metal4.drawing",     0.39,       1.0,     0.24),
    ("M4.f",   "Metal4.drawing",    10.0,       10.0,     0.60),
    ("M5.e",   "Metal5.drawing",     0.39,       1.0,     0.24),
    ("M5.f",   "Metal5.drawing",    10.0,       10.0,     0.60),
    ("TM2.bR", "TopMetal2.drawing",  5.0,       50.0,     5.00),
]

# Pairs are looked for up to this many times the space limit, which bounds
# the least space that a rule can report
SEARCH = 10


def figure_name(rule):
    return rule.lower().replace(".", "_")


# Length of the projection of PIECE onto EDGE that falls within EDGE
def run_length(piece, edge):
    length = edge.length()
    if length == 0:
        return 0.0
    ux, uy = edge.dx() / length, edge.dy() / length
    start = (piece.p1.x - edge.p1.x) * ux + (piece.p1.y - edge.p1.y) * uy
    end = (piece.p2.x - edge.p1.x) * ux + (piece.p2.y - edge.p1.y) * uy
    return max(0.0, min(max(start, end), length) - max(min(start, end), 0.0))


# ---------------------------------------------------------------- one rule

def check_rule(layout, rule, layer_name, width_um, run_um, space_um, ind):
    metal = layout.region(layer_name)
    base = metal - ind if ind is not None else metal

    width = layout.dbu_of(width_um)
    if width % 2:
        raise RuleError(f"{rule}: the width limit {width_um} um is an odd count of database units")
    run = layout.dbu_of(run_um)
    space = layout.dbu_of(space_um)
    window = SEARCH * space

    wide = base.sized(-width // 2).sized(width // 2).merged()
    covered = []
    if wide.is_empty():
        return covered

    wide_sides = wide.edges() & metal.edges()
    nearby = metal.interacting(wide.sized(window))
    pairs = nearby.space_check(window, False, db.Region.Projection, None, None, None, True)

    for pair in pairs.each():
        longest = 0.0
        for side, other in ((pair.first, pair.second), (pair.second, pair.first)):
            for piece in (db.Edges([side]) & wide_sides).each():
                longest = max(longest, run_length(piece, other))
        if longest > run:
            covered.append((pair.distance(), longest, pair.bbox()))
    return covered


# ---------------------------------------------------------------- all rules

def check():
    gds, top, map_path = layout_input.arguments(USAGE)
    layout = layout_input.Layout(gds, top, map_path)
    ind = layout.region("IND.drawing")

    figures = []
    lines = []
    total = 0
    for rule, layer_name, width_um, run_um, space_um in RULES:
        covered = check_rule(layout, rule, layer_name, width_um, run_um, space_um,
                             ind if rule == "TM2.bR" else None)
        limit = layout.dbu_of(space_um)
        least = min((distance for distance, _, _ in covered), default=None)
        violations = sorted((item for item in covered if item[0] < limit),
                            key=lambda item: (item[2].left, item[2].bottom))
        total += len(violations)

        name = figure_name(rule)
        figures.append((f"{name}_pairs", len(covered)))
        figures.append((f"{name}_violations", len(violations)))
        figures.append((f"{name}_least_space_um",
                        layout_input.number(None if least is None else layout.um(least))))

        for distance, length, box in violations:
            lines.append(
                f"{rule} violation: {layout.um(distance):.3f} um space over a {layout.um(length):.3f} um run "
                f"beside a line wider than {width_um:g} um, from ({layout.um(box.left):.3f}, "
                f"{layout.um(box.bottom):.3f}) to ({layout.um(box.right):.3f}, {layout.um(box.top):.3f}) um")

    layout_input.print_figures(figures)
    for line in lines:
        print(line)
    return total


if __name__ == "__main__":
    layout_input.main(check)
