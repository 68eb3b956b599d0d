"""Latch-up rule LU.b of IHP SG13G2 on a drawn layout, every part of the diffusion judged.

Rule LU.b: the space from any portion of N+Activ inside PWell to a pSD-PWell tie is 20 um
at most. The kit's KLayout deck passes an N+ shape as soon as any point of it comes within
20 um of a tie; here each part of the N+ shape is judged, and only a tie in the same p-well
counts: a tie inside an isolated p-well (over nBuLay) ties that well, not the substrate.

    python3 scripts/latchup.py FILE.gds [CELL]

Prints the worst distance in um from N+ to a tie of its own well, and every part beyond
the limit. Exit 0 when no part lies beyond it, 1 when one does, 2 when the layout can't be
judged (a missing or unreadable file, no such cell, no N+ diffusion in a p-well, or a
DigiSub region, which this script does not model).

Derivations follow the kit's deck: PWell is the layout's extent less NWell and PWell:block,
N+ diffusion is Activ less pSD and nSD:block, a tie is Activ under pSD in PWell. Distances
grow the ties by a 64-gon inscribed in the circle, found to 0.01 um, so a distance may be read
up to 0.12% and 0.01 um farther than it is, never nearer.
"""
import math
import os
import sys

import klayout.db as db

ACTIV, PSD, NSD_BLOCK, NWELL, NBULAY, PWELL_BLOCK, DIGISUB = (1, 0), (14, 0), (7, 21), (31, 0), (32, 0), (46, 21), (60, 0)
LIMIT_UM = 20.0
SIDES = 64
STEP_UM = 0.01


def fail(message):
    print("latchup: cannot judge: " + message)
    sys.exit(2)


def grown(ties, radius_dbu):
    """The ties grown by a 64-gon inscribed in a circle of the radius."""
    if radius_dbu <= 0:
        return ties.dup()
    points = [db.Point(round(radius_dbu * math.cos(2 * math.pi * k / SIDES)),
                        round(radius_dbu * math.sin(2 * math.pi * k / SIDES))) for k in range(SIDES)]
    # convex pieces grow far faster than the comb of a tie strip with its columns
    pieces = db.Region()
    for polygon in ties.each():
        for piece in polygon.decompose_convex():
            pieces.insert(piece)
    pieces.merged_semantics = False
    return pieces.minkowski_sum(db.Polygon(points)).merged()


def covers(ties, radius_um, diffusion, dbu):
    return (diffusion - grown(ties, radius_um / dbu)).is_empty()


def worst_distance(diffusion, ties, dbu, covered_at_limit):
    """Smallest growth of the ties, to STEP_UM, that covers all of the diffusion; None if the well has no tie."""
    if ties.is_empty():
        return None
    low, high = (0.0, LIMIT_UM) if covered_at_limit else (LIMIT_UM, 2 * LIMIT_UM)
    while not covers(ties, high, diffusion, dbu):
        low, high = high, 2 * high
    while high - low > STEP_UM:
        middle = (low + high) / 2
        if covers(ties, middle, diffusion, dbu):
            high = middle
        else:
            low = middle
    return high


def main():
    if len(sys.argv) not in (2, 3):
        fail("usage: latchup.py FILE.gds [CELL]")
    path = sys.argv[1]
    if not os.path.isfile(path):
        fail("no file " + path)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail("unreadable layout " + path + ": " + str(error).splitlines()[0])
    name = sys.argv[2] if len(sys.argv) == 3 else None
    if name:
        if not layout.has_cell(name):
            fail("no cell " + name + " in " + path)
        top = layout.cell(name)
    else:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            fail("%d top cells in %s; name one" % (len(tops), path))
        top = layout.cell(tops[0])
    dbu = layout.dbu

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    if not region(DIGISUB).is_empty():
        fail("the layout draws DigiSub, whose separate substrate this script does not model")
    activ = region(ACTIV)
    pwell = (db.Region(top.bbox()) - region(PWELL_BLOCK) - region(NWELL)).merged()
    nplus = (activ - (region(PSD) + region(NSD_BLOCK))) & pwell
    ties = activ & region(PSD) & pwell
    if nplus.is_empty():
        fail("no N+ diffusion in a p-well in " + top.name)

    # wells: each isolated p-well on its own, and the rest of the p-well as one substrate
    isolated = pwell.inside(region(NBULAY))
    wells = [("substrate", pwell - isolated)]
    wells += [("isolated p-well at (%.2f, %.2f)" % (p.bbox().center().x * dbu, p.bbox().center().y * dbu),
               db.Region(p)) for p in isolated.each()]

    beyond, worst = [], (-1.0, "")
    for name, well in wells:
        diffusion, own_ties = nplus & well, ties & well
        if diffusion.is_empty():
            continue
        rest = diffusion if own_ties.is_empty() else diffusion - grown(own_ties, LIMIT_UM / dbu)
        distance = worst_distance(diffusion, own_ties, dbu, rest.is_empty())
        if distance is None:
            distance = math.inf
        if distance > worst[0]:
            worst = (distance, name)
        for part in rest.each():
            box = part.bbox()
            beyond.append("  beyond %g um in the %s: part centred at (%.2f, %.2f), %.2f by %.2f um"
                          % (LIMIT_UM, name, box.center().x * dbu, box.center().y * dbu, box.width() * dbu, box.height() * dbu))

    print("latchup: %s in %s: %d N+ shapes in p-wells, %d wells with diffusion"
          % (top.name, path, nplus.count(), sum(1 for _, well in wells if not (nplus & well).is_empty())))
    shown = "no tie" if math.isinf(worst[0]) else "%.2f um" % worst[0]
    print("LU.b worst %s in the %s (limit %g um), parts beyond: %d" % (shown, worst[1], LIMIT_UM, len(beyond)))
    for line in beyond:
        print(line)
    sys.exit(1 if beyond else 0)


main()
