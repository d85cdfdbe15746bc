# Writes a GDS of one cell TOP from lines "LAYER DATATYPE X1 Y1 X2 Y2" (um),
# in the order given.
# python3 tests/cases/layout/draw_boxes.py BOXES GDS, with the klayout module

import sys

import klayout.db as db

boxes, gds = sys.argv[1:3]
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("TOP")
with open(boxes) as source:
    for number, line in enumerate(source, 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 6:
            print(f"Error: {boxes}:{number}: expected LAYER DATATYPE X1 Y1 X2 Y2")
            sys.exit(2)
        layer, datatype = int(words[0]), int(words[1])
        x1, y1, x2, y2 = (int(round(float(word) * 1000)) for word in words[2:])
        cell.shapes(layout.layer(layer, datatype)).insert(db.Box(x1, y1, x2, y2))
layout.write(gds)
