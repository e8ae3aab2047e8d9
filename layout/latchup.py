# ------------------------------------------------------------------------------
# latchup.py    every part of N+Activ near a substrate tie, in each drawn block
# ------------------------------------------------------------------------------

# The kit's rule LU.b: no part of N+Activ outside NWell may lie more than
# 20 um from a pSD substrate tie. The kit's KLayout deck, which the sign-off
# runs, flags only a whole N+Activ shape that no tie comes near, so a long
# shape with one end near a tie passes there. This check measures each part
# of every shape: it grows the ties by a circle of the rule's radius and
# reports what N+Activ is left outside them.
#
#     python3 layout/latchup.py build/layout/BLOCK.gds ...
#
# Exit status 1 for a part too far from a tie, 2 for a file that can't be
# read or holds no top cell.

import math
import sys

import klayout.db as db

LU_B = 20.0     # um, the kit's LU.b
SIDES = 256     # the circle is inscribed, so it reaches at most 0.003 um short

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def circle(radius):
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / SIDES)),
                                round(radius * math.sin(2 * math.pi * k / SIDES)))
                       for k in range(SIDES)])


def shapes(layout, cell):
    """N+Activ outside NWell, and the substrate ties"""
    activ = region(layout, cell, ACTIV)
    nwell = region(layout, cell, NWELL)
    outside = db.Region(cell.bbox().enlarged(1, 1)) - nwell
    nactiv = (activ - (region(layout, cell, PSD) + region(layout, cell, NSD_BLOCK))) & outside
    ties = (activ & region(layout, cell, PSD)) & outside
    return nactiv, ties


def beyond(nactiv, ties, reach, dbu):
    """Parts of nactiv farther than reach um from every tie, dbu um a unit"""
    if ties.is_empty():
        return nactiv
    return (nactiv - ties.minkowski_sum(circle(reach / dbu))).merged()


def farthest(nactiv, ties, dbu, step=0.01):
    """Greatest distance from a part of nactiv to its nearest tie, in um"""
    if nactiv.is_empty():
        return 0.0
    if ties.is_empty():
        return math.inf
    low, high = 0.0, 2 * LU_B
    while not beyond(nactiv, ties, high, dbu).is_empty():
        low, high = high, 2 * high
    while high - low > step:
        middle = (low + high) / 2
        if beyond(nactiv, ties, middle, dbu).is_empty():
            high = middle
        else:
            low = middle
    return high


def check(path):
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells, one expected")
    cell = tops[0]
    nactiv, ties = shapes(layout, cell)
    parts = list(beyond(nactiv, ties, LU_B, layout.dbu).each())
    if nactiv.is_empty():
        print(f"{cell.name}: no N+Activ outside NWell")
    else:
        print(f"{cell.name}: every part of N+Activ within {farthest(nactiv, ties, layout.dbu):.2f} um "
              f"of a tie; {len(parts)} part(s) beyond LU.b's {LU_B} um")
    for part in parts:
        box = part.bbox().to_dtype(layout.dbu)
        print(f"  LU.b: {cell.name} at ({box.center().x:.2f}, {box.center().y:.2f}), {box}")
    return not parts


def main(paths):
    if not paths:
        print("latchup.py: no layout given", file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        try:
            status = max(status, 0 if check(path) else 1)
        except (OSError, RuntimeError, ValueError) as error:
            print(f"latchup.py: {error}", file=sys.stderr)
            status = 2
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
