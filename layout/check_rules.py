#!/usr/bin/env python3
# Latch-up and wide-metal rule check

import argparse
import math
import sys

import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}

TIE_DISTANCE = 20.0

# layer, lines wider than this, space, run above this (um)
WIDE_RULES = [("Metal1", 0.3, 0.22, 1.0), ("Metal1", 10.0, 0.6, 10.0)]
for name in ("Metal2", "Metal3", "Metal4", "Metal5"):
    WIDE_RULES += [(name, 0.39, 0.24, 1.0), (name, 10.0, 0.6, 10.0)]
WIDE_RULES.append(("TopMetal2", 5.0, 5.0, 50.0))

# The disk is a polygon drawn inside the circle, so distances err by at most 0.1% on the safe side.
DISK_SIDES = 64


class RuleError(Exception):
    pass


def load(path, cell=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise RuleError("cannot read %s: %s" % (path, error))
    if cell:
        if not layout.has_cell(cell):
            raise RuleError("%s has no cell %s" % (path, cell))
        top = layout.cell(cell)
    else:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            raise RuleError("%s has %d top cells, expected one" % (path, len(tops)))
        top = layout.cell(tops[0])
    return layout, top


def region(layout, top, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def disk(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / DISK_SIDES)), round(radius * math.sin(2 * math.pi * k / DISK_SIDES)))
              for k in range(DISK_SIDES)]
    return db.Polygon(points)


def reach(ties, radius):
    """Every point within radius (dbu) of a tie."""
    if ties.is_empty():
        return db.Region()
    out = db.Region()
    for polygon in ties.each():
        out.insert(polygon.minkowski_sum(disk(radius), False))
    return out.merged()


def latchup(layout, top):
    """Worst distance from N+ Activ outside NWell to a substrate tie, and the parts beyond the limit."""
    activ, psd, nwell = (region(layout, top, pair) for pair in (ACTIV, PSD, NWELL))
    n_plus = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    dbu = layout.dbu
    limit = round(TIE_DISTANCE / dbu)
    if n_plus.is_empty():
        return 0.0, db.Region()
    beyond = n_plus - reach(ties, limit)

    # bisect the worst distance to 10 nm
    low, high = 0, max(limit, 1)
    while not (n_plus - reach(ties, high)).is_empty():
        high *= 2
        if high * dbu > 1e4:
            return math.inf, beyond
    while high - low > round(0.01 / dbu):
        middle = (low + high) // 2
        if (n_plus - reach(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high * dbu, beyond


def wide_spacing(layout, top, name, width, space, run):
    """Edge pairs closer than space where one side belongs to a line wider than width over more than run."""
    dbu = layout.dbu
    metal = region(layout, top, METALS[name])
    if metal.is_empty():
        return []
    half = round(width / dbu) // 2
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    grown = wide.sized(1)
    pairs = metal.space_check(round(space / dbu), False, db.Metrics.Projection, None, None, None)
    found = []
    for pair in pairs.each():
        for near, far in ((pair.first, pair.second), (pair.second, pair.first)):
            parts = db.Edges([near]).inside_part(grown)
            overlap = 0
            for part in parts.each():
                overlap = max(overlap, projection(part, far))
            if overlap > round(run / dbu):
                found.append((pair, overlap * dbu))
                break
    return found


def projection(edge, other):
    """Length of edge's projection onto the line of other, within other's extent."""
    dx, dy = other.p2.x - other.p1.x, other.p2.y - other.p1.y
    length = math.hypot(dx, dy)
    if length == 0:
        return 0
    ux, uy = dx / length, dy / length
    a = (edge.p1.x - other.p1.x) * ux + (edge.p1.y - other.p1.y) * uy
    b = (edge.p2.x - other.p1.x) * ux + (edge.p2.y - other.p1.y) * uy
    low, high = max(min(a, b), 0), min(max(a, b), length)
    return max(0, high - low)


def check(path, cell=None, quiet=False):
    """Print every rule's result and return the number of failed rules."""
    def say(text):
        if not quiet:
            print("rules: " + text)

    layout, top = load(path, cell)
    say("reading %s, cell %s" % (path, top.name))
    failed = 0

    worst, beyond = latchup(layout, top)
    ok = worst <= TIE_DISTANCE and beyond.is_empty()
    say("LU.b worst N+ distance to a substrate tie %.2f um (limit %.0f um): %s" % (worst, TIE_DISTANCE, "pass" if ok else "FAIL"))
    for polygon in list(beyond.each())[:5]:
        box = polygon.bbox()
        say("  beyond the limit at (%.2f, %.2f)" % (box.center().x * layout.dbu, box.center().y * layout.dbu))
    failed += not ok

    for name, width, space, run in WIDE_RULES:
        found = wide_spacing(layout, top, name, width, space, run)
        say("%s space %.2f um beside lines wider than %g um over a run above %g um: %d violations" % (name, space, width, run, len(found)))
        for pair, overlap in found[:5]:
            box = pair.bbox()
            say("  at (%.3f, %.3f), run %.2f um" % (box.center().x * layout.dbu, box.center().y * layout.dbu, overlap))
        failed += bool(found)
    return failed


def main():
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing of a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args()
    try:
        failed = check(args.gds, args.cell)
    except RuleError as error:
        print("rules: %s" % error)
        return 2
    print("rules: %s" % ("passed" if not failed else "%d rules failed" % failed))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
