# Wide-metal spacing cases

from shapes import METAL1, METAL2, METAL3, METAL5, TOPMETAL2, lines


def case(pair, first, second, space, run, length=None):
    return lambda layout, cell: lines(layout, cell, pair, first, second, space, run, length)


# name, drawing, failed rules expected
CASES = [
    ("metal1_wide_below_close", case(METAL1, 0.4, 0.16, 0.2, 5), 1),
    ("metal1_wide_above_close", case(METAL1, 0.16, 0.4, 0.2, 5), 1),
    ("metal1_wide_apart", case(METAL1, 0.4, 0.16, 0.23, 5), 0),
    ("metal1_narrow_close", case(METAL1, 0.3, 0.3, 0.2, 5), 0),
    ("metal1_short_run", case(METAL1, 0.4, 0.16, 0.2, 0.8, 3), 0),
    ("metal3_wide_close", case(METAL3, 0.4, 0.2, 0.23, 5), 1),
    ("metal3_wide_apart", case(METAL3, 0.2, 0.4, 0.25, 5), 0),
    ("metal3_at_limit_width", case(METAL3, 0.39, 0.39, 0.22, 5), 0),
    ("metal2_huge_close", case(METAL2, 12, 0.3, 0.5, 15, 20), 1),
    ("metal2_huge_above_close", case(METAL2, 0.3, 12, 0.5, 15, 20), 1),
    ("metal2_huge_apart", case(METAL2, 12, 0.3, 0.65, 15, 20), 0),
    ("metal2_huge_short_run", case(METAL2, 12, 0.3, 0.5, 8, 20), 0),
    ("metal5_huge_close", case(METAL5, 11, 11, 0.55, 12, 12), 1),
    ("topmetal2_close", case(TOPMETAL2, 6, 2, 4, 60, 60), 1),
    ("topmetal2_apart", case(TOPMETAL2, 6, 2, 5.5, 60, 60), 0),
    ("topmetal2_short_run", case(TOPMETAL2, 6, 2, 4, 40, 60), 0),
    ("topmetal2_narrow", case(TOPMETAL2, 4.5, 2, 4, 60, 60), 0),
]
