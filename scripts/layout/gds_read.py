# reading of one top cell for the rule scripts, which exit 2 on a bad input

import os
import sys

import klayout.db as db


def fail(message):
    print(f"Error: {message}")
    sys.exit(2)


def read_top(path, name):
    if not os.path.isfile(path):
        fail(f"no layout file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as problem:
        fail(f"cannot read {path}: {problem}")
    if name:
        if not layout.has_cell(name):
            fail(f"{path} has no cell {name}")
        return layout, layout.cell(name)
    tops = list(layout.top_cells())
    if len(tops) != 1:
        fail(f"{path} has {len(tops)} top cells; name one")
    return layout, tops[0]
