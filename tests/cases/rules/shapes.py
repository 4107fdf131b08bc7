# Shapes for rule test layouts

import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, METAL5, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (67, 0), (134, 0)


def new():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell("case")


def box(layout, cell, pair, x1, y1, x2, y2):
    cell.shapes(layout.layer(*pair)).insert(db.DBox(x1, y1, x2, y2))


def tie(layout, cell, x1, y1, x2, y2):
    box(layout, cell, ACTIV, x1, y1, x2, y2)
    box(layout, cell, PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)


def lines(layout, cell, pair, first, second, space, run, length=None, offset=0.0):
    """Two horizontal lines of widths first and second, space apart, overlapping over run."""
    length = length or run
    box(layout, cell, pair, 0.0, 0.0, length, first)
    box(layout, cell, pair, offset + length - run, first + space, offset + 2 * length - run, first + space + second)
