# Latch-up rule LU.b (SG13G2 Layout Rules, section 7.2.2): every part of an
# N+ area outside an n-well lies within 20 um of a substrate tie.
# python3 scripts/layout/rule_lu_b.py GDS [CELL], with the klayout module

import math
import sys

import klayout.db as db

from gds_read import fail, read_top

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
REACH = 20.0
# the reach is drawn as a polygon inside the circle, so it falls short by at
# most REACH * (1 - cos(pi / SIDES)), 6 nm
SIDES = 128


def flat(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


if len(sys.argv) not in (2, 3):
    fail(f"usage: {sys.argv[0]} GDS [CELL]")
layout, top = read_top(sys.argv[1], sys.argv[2] if len(sys.argv) == 3 else "")
dbu = layout.dbu
activ = flat(layout, top, ACTIV)
psd = flat(layout, top, PSD)
nwell = flat(layout, top, NWELL)

# N+ is Activ without pSD; a substrate tie is contacted P+ Activ without a gate
n_plus = activ - psd - nwell
ties = ((activ & psd) - nwell - flat(layout, top, GATPOLY)).interacting(flat(layout, top, CONT))

if n_plus.is_empty():
    print(f"LU.b on {top.name}: no N+ area outside an n-well, {ties.count()} substrate ties, 0 violations")
    sys.exit(0)

radius = REACH / dbu
circle = db.Polygon([db.Point(int(radius * math.cos(2 * math.pi * k / SIDES)),
                                int(radius * math.sin(2 * math.pi * k / SIDES)))
                      for k in range(SIDES)])
reach = ties.minkowski_sum(circle).merged() if not ties.is_empty() else db.Region()
outside = (n_plus - reach).merged()

violations = 0
for part in outside.each():
    box = part.bbox()
    violations += 1
    print(f"LU.b: N+ at ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; {box.right * dbu:.3f}, {box.top * dbu:.3f}) "
          f"lies more than {REACH:g} um from a substrate tie")
print(f"LU.b on {top.name}: {n_plus.count()} N+ areas outside an n-well, {ties.count()} substrate ties, "
      f"{violations} violations")
sys.exit(1 if violations else 0)
