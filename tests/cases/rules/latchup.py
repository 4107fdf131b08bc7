# LU.b cases: N+ Activ outside NWell against substrate ties

from shapes import ACTIV, NWELL, PSD, box, tie


def near(layout, cell):
    box(layout, cell, ACTIV, 0, 0, 10, 2)
    tie(layout, cell, -5, 0, -4, 2)


def far(layout, cell):
    box(layout, cell, ACTIV, 0, 0, 30, 2)
    tie(layout, cell, -5, 0, -4, 2)


def diagonal_inside(layout, cell):
    box(layout, cell, ACTIV, 0, 0, 1, 1)
    tie(layout, cell, -13, -13, -12, -12)


def diagonal_outside(layout, cell):
    box(layout, cell, ACTIV, 0, 0, 1, 1)
    tie(layout, cell, -16, -16, -15, -15)


def in_well(layout, cell):
    box(layout, cell, ACTIV, 0, 0, 30, 2)
    box(layout, cell, NWELL, -1, -1, 31, 3)
    tie(layout, cell, -5, 0, -4, 2)


def ties_left_first(layout, cell):
    box(layout, cell, ACTIV, 0, 0, 30, 2)
    tie(layout, cell, -4, 0, -3, 2)
    tie(layout, cell, 33, 0, 34, 2)


def ties_right_first(layout, cell):
    box(layout, cell, ACTIV, 0, 0, 30, 2)
    tie(layout, cell, 33, 0, 34, 2)
    tie(layout, cell, -4, 0, -3, 2)


def unequal_ties_left_near(layout, cell):
    box(layout, cell, ACTIV, 0, 0, 30, 2)
    tie(layout, cell, -2, 0, -1, 2)
    tie(layout, cell, 40, 0, 41, 2)


def unequal_ties_right_near(layout, cell):
    box(layout, cell, ACTIV, 0, 0, 30, 2)
    tie(layout, cell, 31, 0, 32, 2)
    tie(layout, cell, -11, 0, -10, 2)


def no_tie(layout, cell):
    box(layout, cell, ACTIV, 0, 0, 5, 2)


def well_tap_is_no_tie(layout, cell):
    box(layout, cell, ACTIV, 0, 0, 5, 2)
    box(layout, cell, NWELL, -8, -1, -2, 3)
    box(layout, cell, ACTIV, -6, 0, -5, 2)
    box(layout, cell, PSD, -6.03, -0.03, -4.97, 2.03)


# name, drawing, failed rules expected, worst distance in um (None: not compared)
CASES = [
    ("near", near, 0, 14.0),
    ("far", far, 1, 34.0),
    ("diagonal_inside", diagonal_inside, 0, 18.385),
    ("diagonal_outside", diagonal_outside, 1, 22.627),
    ("in_well", in_well, 0, 0.0),
    ("ties_left_first", ties_left_first, 0, 18.0),
    ("ties_right_first", ties_right_first, 0, 18.0),
    ("unequal_ties_left_near", unequal_ties_left_near, 1, 20.5),
    ("unequal_ties_right_near", unequal_ties_right_near, 1, 20.5),
    ("no_tie", no_tie, 1, None),
    ("well_tap_is_no_tie", well_tap_is_no_tie, 1, None),
]
