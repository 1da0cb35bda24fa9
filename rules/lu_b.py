# ------------------------------------------------------------------------
# lu_b.py
# LU.b, N+ active within reach of a substrate tie
# ------------------------------------------------------------------------
#
# SG13G2 Layout Rules Rev. 0.4, section 7.2.2 (Additional Rules for
# Substrate and NWell Ties), rule LU.b: max. space from any portion of
# N+Activ inside PWell to a pSD-PWell tie, 20.00 um. The derived layers
# are those of section 4.2 (Special Layer Configuration).

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import layout_input
from layout_input import db

LIMIT_UM = 20.0

# The reach of a tie is its Minkowski sum with a polygon inscribed in the
# circle. A distance is then never understated by more than the rounding
# to the database unit, and is overstated by at most 1 - cos(pi / SIDES),
# 0.03 %, along a diagonal. Along x and y it is exact.
SIDES = 128

USAGE = "usage: lu_b.py GDS TOPCELL [--map LYP]"


def disc(radius):
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * step / SIDES)),
                 round(radius * math.sin(2 * math.pi * step / SIDES)))
        for step in range(SIDES)])


def beyond(nplus, ties, radius):
    if radius <= 0:
        return nplus - ties
    return nplus - ties.minkowski_sum(disc(radius))


# Least radius in dbu whose reach covers every N+ area. Sizing by a square
# brackets the distance between its own radius and sqrt(2) times that,
# and halving with the round reach narrows it.
def largest_distance(nplus, ties):
    low, high = 0, 1
    while not (nplus - ties.sized(high)).is_empty():
        low, high = high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - ties.sized(middle)).is_empty():
            high = middle
        else:
            low = middle

    high = int(math.ceil(high * math.sqrt(2))) + 1
    while not beyond(nplus, ties, high).is_empty():
        low, high = high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        if beyond(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high


def check():
    gds, top, map_path = layout_input.arguments(USAGE)
    layout = layout_input.Layout(gds, top, map_path)

    # Drawn layers
    activ       = layout.region("Activ.drawing")
    psd         = layout.region("pSD.drawing")
    nsd         = layout.region("nSD.drawing")
    nsd_block   = layout.region("nSD.block")
    nwell       = layout.region("NWell.drawing")
    pwell_drawn = layout.region("PWell.drawing")
    pwell_block = layout.region("PWell.block")

    # Derived layers of section 4.2
    extent = layout.extent()
    pwell = (extent - (nwell + pwell_block)) + pwell_drawn
    nsd_derived = (extent - (psd + nsd_block)) + nsd
    nplus = (activ & nsd_derived & pwell).merged()
    ties = (activ & psd & pwell).merged()

    limit = layout.dbu_of(LIMIT_UM)
    figures = [("lu_b_nplus_areas", nplus.count()), ("lu_b_ties", ties.count())]
    far = db.Region()
    farthest = None

    if nplus.is_empty():
        distance = None
    elif ties.is_empty():
        distance = float("inf")
        far = nplus
    else:
        radius = largest_distance(nplus, ties)
        distance = layout.um(radius)
        spots = beyond(nplus, ties, radius - 1).merged()
        spot = max(spots.each(), key=lambda polygon: polygon.area()).bbox().center()
        farthest = (layout.um(spot.x), layout.um(spot.y))
        if radius > limit:
            far = beyond(nplus, ties, limit).merged()

    figures.append(("lu_b_max_um", layout_input.number(distance)))
    if farthest:
        figures.append(("lu_b_farthest_x_um", layout_input.number(farthest[0])))
        figures.append(("lu_b_farthest_y_um", layout_input.number(farthest[1])))
    figures.append(("lu_b_violations", far.count()))
    layout_input.print_figures(figures)

    for part in sorted(far.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom)):
        box = part.bbox()
        print(f"LU.b violation: N+ active from ({layout.um(box.left):.3f}, {layout.um(box.bottom):.3f}) "
              f"to ({layout.um(box.right):.3f}, {layout.um(box.top):.3f}) um "
              f"lies farther than {LIMIT_UM:g} um from a substrate tie")
    return far.count()


if __name__ == "__main__":
    layout_input.main(check)
