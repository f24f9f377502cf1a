"""LU.b measured on the drawn layout: the farthest that any part of an N+ active area outside an
n-well lies from a substrate tie.

The specification asks for this rule to be measured by a script of the project's own as well as
by the kit's deck. The kit's main deck reports an N+ area only when no part of it comes within
20 um of a tie, so an area whose ends are near ties but whose middle is not passes there; this
script takes every part of every area.

    python3 tools/latchup.py build/gds/core.gds [CELL]

prints the farthest distance and where it is, and exits 1 when it is over 20 um, when the layout
has no N+ active or no tie, or when the file can't be read.
"""
import math
import sys

import klayout.db as db

LIMIT = 20.0  # um, LU.b
STEP = 0.005  # um, the bisection stops within this
ACTIV, NSD_BLOCK, PSD, NWELL, PWELL_BLOCK = (1, 0), (7, 21), (14, 0), (31, 0), (46, 21)


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def areas(layout, cell):
    # the kit's derivations: N+ active is active without pSD (or an nSD block); the p-well is
    # everywhere outside n-wells and p-well blocks; a substrate tie is pSD active in the p-well
    active = shapes(layout, cell, ACTIV)
    wells = shapes(layout, cell, NWELL) + shapes(layout, cell, PWELL_BLOCK)
    plus = shapes(layout, cell, PSD)
    nplus = (active - plus - shapes(layout, cell, NSD_BLOCK) - wells).merged()
    ties = ((active & plus) - wells).merged()
    return nplus, ties


def disc(radius):
    # a 128-gon inside the circle, so that a distance is never read short (at most 0.03 % long)
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / 128)), round(radius * math.sin(2 * math.pi * k / 128)))
                       for k in range(128)])


def beyond(nplus, ties, distance):
    # the parts of N+ active farther than distance (dbu) from every tie
    return nplus - ties.minkowski_sum(disc(distance))


def farthest(nplus, ties, dbu):
    """Return the farthest distance (um) of any part of nplus from ties, and a point near it."""
    if nplus.is_empty():
        raise ValueError("no N+ active outside an n-well")
    if ties.is_empty():
        raise ValueError("no substrate tie")
    box = (nplus + ties).bbox()
    low, high = 0.0, math.hypot(box.width(), box.height()) * dbu + 1.0
    while high - low > STEP:
        middle = (low + high) / 2
        if beyond(nplus, ties, round(middle / dbu)).is_empty():
            high = middle
        else:
            low = middle
    part = next(iter(beyond(nplus, ties, round(low / dbu)).each()))
    return high, part.bbox().center().to_dtype(dbu)


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.strip().split("\n\n")[2], file=sys.stderr)
        return 1
    layout = db.Layout()
    try:
        layout.read(argv[1])
    except RuntimeError as error:
        print(f"latchup: can't read {argv[1]}: {error}", file=sys.stderr)
        return 1
    cell = layout.cell(argv[2]) if len(argv) == 3 else layout.top_cell()
    if cell is None:
        print(f"latchup: no cell {argv[2] if len(argv) == 3 else '(one top cell)'} in {argv[1]}", file=sys.stderr)
        return 1
    try:
        distance, where = farthest(*areas(layout, cell), layout.dbu)
    except ValueError as error:
        print(f"latchup: {cell.name}: {error}", file=sys.stderr)
        return 1
    verdict = "met" if distance <= LIMIT else "MISSED"
    print(f"LU.b {cell.name}: farthest part of N+ active from a substrate tie {distance:.2f} um, "
          f"near ({where.x:.2f}, {where.y:.2f}) um; at most {LIMIT:g} um: {verdict}")
    return 0 if distance <= LIMIT else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
