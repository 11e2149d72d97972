"""Largest distance from any part of an N+ area outside a well to a substrate tie (LU.b, 20 um)."""
import argparse
import math
import sys

import klayout.db as db

LIMIT_UM = 20.0
RESOLUTION_UM = 0.01
CIRCLE_POINTS = 128

# SG13G2 drawing layers
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def nplus_and_ties(path):
    """N+ active in the p-well, and contacted p+ active in the p-well, as flat regions in dbu."""
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: expected one top cell, found {len(tops)}")
    top = tops[0]

    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    pwell = db.Region(top.bbox()) - region(layout, top, NWELL) - region(layout, top, PWELL_BLOCK)

    nplus = (activ - (psd + region(layout, top, NSD_BLOCK))) & pwell
    ties = (activ & psd & pwell).interacting(region(layout, top, CONT))
    return layout.dbu, nplus.merged(), ties.merged()


def disk(radius):
    """Polygon inside the circle of this radius, so a covered point is never farther than radius."""
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def covered(nplus, ties, radius):
    return (nplus - ties.minkowski_sum(disk(radius))).is_empty()


def largest_distance_um(path):
    """Smallest radius around the ties that covers every N+ area, to RESOLUTION_UM; inf without ties."""
    dbu, nplus, ties = nplus_and_ties(path)
    if nplus.is_empty():
        return 0.0
    if ties.is_empty():
        return math.inf

    # bisection between a radius that fails and one that covers
    box = (nplus + ties).bbox()
    low = 0
    high = math.hypot(box.width(), box.height()) + 1
    step = max(1, round(RESOLUTION_UM / dbu))
    while high - low > step:
        middle = (low + high) // 2
        if covered(nplus, ties, middle):
            high = middle
        else:
            low = middle
    return high * dbu


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--limit", type=float, default=LIMIT_UM, help="largest distance allowed, um")
    args = parser.parse_args(argv)

    failed = 0
    for path in args.gds:
        try:
            distance = largest_distance_um(path)
        except Exception as error:
            print(f"{path}: error: {error}")
            failed += 1
            continue
        verdict = "pass" if distance <= args.limit else "fail"
        failed += verdict == "fail"
        print(f"{path}: largest N+ to tie distance = {distance:.2f} um, limit {args.limit:.2f} um: {verdict}")

    print(f"latch-up: {len(args.gds) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
