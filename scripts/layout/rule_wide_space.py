# Space beside wide metal lines (SG13G2 Layout Rules, M1.e, M1.f, Mn.e, Mn.f,
# TM2.bR) on the merged shapes of one top cell.
# python3 scripts/layout/rule_wide_space.py GDS [CELL], with the klayout module

import sys

import klayout.db as db

from gds_read import fail, read_top

# name, layer, (width above, parallel run above, least space), all in um
RULES = [
    ("M1.e", "Metal1", (8, 0), 0.30, 1.0, 0.22),
    ("M1.f", "Metal1", (8, 0), 10.0, 10.0, 0.60),
]
for number, (layer, datatype) in zip(range(2, 6), ((10, 0), (30, 0), (50, 0), (67, 0))):
    RULES += [
        (f"M{number}.e", f"Metal{number}", (layer, datatype), 0.39, 1.0, 0.24),
        (f"M{number}.f", f"Metal{number}", (layer, datatype), 10.0, 10.0, 0.60),
    ]
RULES.append(("TM2.bR", "TopMetal2", (134, 0), 5.0, 50.0, 5.0))


def run_along(edge, region):
    return (db.Edges([edge]) & region).length()


if len(sys.argv) not in (2, 3):
    fail(f"usage: {sys.argv[0]} GDS [CELL]")
layout, top = read_top(sys.argv[1], sys.argv[2] if len(sys.argv) == 3 else "")
dbu = layout.dbu
violations = 0
for rule, name, (number, datatype), width, run, space in RULES:
    index = layout.find_layer(number, datatype)
    if index is None:
        continue
    metal = db.Region(top.begin_shapes_rec(index)).merged()
    if metal.is_empty():
        continue

    # parts wider than the limit: shrinking by a grid step more than half the
    # width removes lines of exactly that width
    half = int(round(width / 2 / dbu)) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        continue

    longer = int(round(run / dbu)) + 1
    pairs = metal.space_check(int(round(space / dbu)), False, db.Metrics.Projection, None, longer, None)
    for pair in pairs.each():
        beside_wide = max(run_along(pair.first, wide), run_along(pair.second, wide))
        if beside_wide < longer:
            continue
        violations += 1
        centre = pair.bbox().center()
        print(f"{rule}: {name} space {pair.distance() * dbu:.3f} um beside a line wider than {width:g} um "
              f"(at least {space:g} um over a run above {run:g} um) at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f})")

print(f"wide-metal space on {top.name}: {violations} violations")
sys.exit(1 if violations else 0)
