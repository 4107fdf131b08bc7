#!/usr/bin/env python3
# HERD OTA core layout

import argparse
import os
import re
import sys

import klayout.db as db

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev PCells)

LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}
METAL = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUT = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

PORTS = ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VOCM", "VBP", "CMO", "CMG", "X1P", "X1N"]

GAP = 0.6                                  # Activ space between units of a group
GROUP_GAP = {"nmos": 2.0, "pmos": 5.0}     # wells of other nets need 1.8 um of PWell and NBL room
TAP = {"nmos": 0.78, "pmos": 1.0}          # tap strip height (ntap1 must be 1 um for NBL.a)
TAP_GAP = {"nmos": 0.6, "pmos": 0.8}       # tap Activ to device Activ
WIRE = 0.39                                # signal width, as wide as a via pad and not yet a wide line
PITCH = 0.8                                # rail pitch in a channel
CLEAR = 0.3                                # space kept between wires of different nets
MARGIN = 1.2                               # channel edge to its outer rails
POWER_WIDTH = 1.0
TRUNK_SPACE = 4.0                          # between long Metal5 trunks, to keep their coupling small


def um(text):
    scale = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


def read_subckts(folder, names):
    """Instances of every subcircuit in the named files, in file order."""
    subckts = {}
    for name in names:
        subckt = None
        for line in open(os.path.join(folder, name + ".sp")):
            line = line.split("$")[0].strip()
            if line.lower().startswith(".subckt"):
                words = line.split()
                subckt = words[1]
                subckts[subckt] = {"ports": words[2:], "instances": []}
            elif line.lower().startswith(".ends"):
                subckt = None
            elif subckt and line[:1].upper() == "X":
                words = line.split()
                params = {k.lower(): v for k, v in (w.split("=", 1) for w in words if "=" in w)}
                plain = [w for w in words if "=" not in w]
                subckts[subckt]["instances"].append((plain[0], plain[1:-1], plain[-1], params))
    return subckts


def flatten(subckts, top):
    """Kit devices of top, keyed by instance path, with nets on the top level."""
    devices = {}

    def walk(name, mapping, path):
        for instance, nodes, model, params in subckts[name]["instances"]:
            nets = [mapping.get(node, node if not path else "%s.%s" % (path, node)) for node in nodes]
            key = instance if not path else "%s.%s" % (path, instance)
            if model in subckts:
                walk(model, dict(zip(subckts[model]["ports"], nets)), key)
            elif "w" in params and "l" in params:
                devices[key] = {
                    "model": model, "nets": nets,
                    "w": um(params["w"]), "l": um(params["l"]), "ng": int(params.get("ng", 1)),
                }

    walk(top, {port: port for port in subckts[top]["ports"]}, "")
    return devices


def snap(value):
    return int(round(value * 200)) * 5


def grid(value):
    """A centre on the 10 nm grid, so that a via or wire drawn around it keeps its exact width."""
    return round(value * 100) / 100


def overlaps(a, b, space):
    return a[0] < b[2] + space and b[0] < a[2] + space and a[1] < b[3] + space and b[1] < a[3] + space


class Sheet:
    """The top cell, with every routed shape kept by net so that wires can avoid each other."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.pcells = {}
        self.shapes = {layer: [] for layer in METAL}

    def box(self, layer, x1, y1, x2, y2, net=None):
        index = self.layout.layer(*LAYER[layer])
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.top.shapes(index).insert(db.Box(snap(x1), snap(y1), snap(x2), snap(y2)))
        if net is not None and layer in self.shapes:
            self.shapes[layer].append((net, (x1, y1, x2, y2)))

    def clash(self, layer, net, box, space=CLEAR):
        return any(other != net and overlaps(box, shape, space) for other, shape in self.shapes[layer])

    def pcell(self, name, x, y, turn=0, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params)
        self.top.insert(db.CellInstArray(self.pcells[key].cell_index(), db.Trans(turn, False, snap(x), snap(y))))

    def cut(self, level, x, y, net=None):
        """One via between METAL[level] and METAL[level + 1], with its landing pads."""
        x, y = grid(x), grid(y)
        if CUT[level] == "TopVia1":
            self.box("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
            self.box("Metal5", x - 0.31, y - 0.31, x + 0.31, y + 0.31, net)
            self.box("TopMetal1", x - 0.82, y - 0.82, x + 0.82, y + 0.82, net)
            return
        self.box(CUT[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for metal in (level, level + 1):
            half = 0.155 if metal == 0 else 0.195
            self.box(METAL[metal], x - half, y - half, x + half, y + half, net)

    def wire(self, layer, x1, y1, x2, y2, net, width=WIRE):
        x1, y1, x2, y2 = grid(x1), grid(y1), grid(x2), grid(y2)
        half = width / 2
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.box(layer, x1 - half, y1 - half, x2 + half, y2 + half, net)

    def label(self, net, layer, x, y):
        number = LAYER[layer][0]
        self.top.shapes(self.layout.layer(number, 2)).insert(db.Box(snap(x) - 100, snap(y) - 100, snap(x) + 100, snap(y) + 100))
        for purpose in (2, 25):
            self.top.shapes(self.layout.layer(number, purpose)).insert(db.Text(net, db.Trans(snap(x), snap(y))))


class Pin:
    """A point range where a net waits for a stub to a channel rail."""

    def __init__(self, net, layer, y, x1, x2, up):
        self.net, self.layer, self.y, self.x1, self.x2, self.up = net, layer, y, x1, x2, up


# Units

class Mos:
    """A group of fingers of one kit transistor, or a dummy when device is None."""

    def __init__(self, device, fingers, dummy_of=None):
        self.device = device or dummy_of
        self.dummy = device is None
        self.gate_down = False
        if device:
            device["share"] = device.get("share", 0) + fingers / device["ng"]
        self.fingers = fingers
        self.kind = "pmos" if "pmos" in self.device["model"] else "nmos"
        self.finger = round(self.device["w"] / self.device["ng"], 4)
        self.length = self.device["l"]
        self.width = 0.3 + fingers * (self.length + 0.38)
        self.height = self.finger + 0.6

    def nets(self, tie):
        if self.dummy:
            return set(), set()
        drain, gate, source, _ = self.device["nets"]
        up = {drain} | ({source} if source != tie else set())
        if self.gate_down:
            return up, {gate}
        return up | {gate}, set()

    def draw(self, sheet, x, y, tap_y, tie, pins):
        h, length = self.finger, self.length
        sheet.pcell(self.kind, x, y, w="%gu" % round(h * self.fingers, 4), l="%gu" % length, ng=str(self.fingers))
        pitch = length + 0.38
        strips = [x + 0.15 + i * pitch for i in range(self.fingers + 1)]
        top = y + h
        gate_y = top + 0.35

        # join the gate fingers with a contacted bar
        sheet.box("GatPoly", x + 0.3, top + 0.12, x + self.width - 0.3, top + 0.52)
        sheet.box("Metal1", strips[0] - 0.08, top + 0.22, strips[-1] + 0.08, top + 0.48)
        count = max(1, min(8, int((length - 0.3) / 0.34 + 1e-6) + 1))
        for i in range(self.fingers):
            centre = x + 0.34 + i * pitch + length / 2
            for k in range(count):
                c = centre + (k - (count - 1) / 2) * 0.34
                sheet.box("Cont", c - 0.08, top + 0.27, c + 0.08, top + 0.43)

        sources = strips[0::2]
        drains = strips[1::2]
        if self.dummy:
            for s in strips:
                sheet.box("Metal1", s - 0.08, tap_y + 0.3, s + 0.08, y + 0.2)
                sheet.box("Metal1", s - 0.08, top - 0.2, s + 0.08, top + 0.3)
            return
        drain, gate, source, _ = self.device["nets"]
        if source == tie:
            for s in sources:
                sheet.box("Metal1", s - 0.08, tap_y + 0.3, s + 0.08, y + 0.2)
            tracks = [(drain, drains, y + 0.5 * h)]
            if self.gate_down:
                # Run a tie track between the drain track and the gate line, since their coupling
                # otherwise moves the bias line with the drain (18 fF on each stage-2 output).
                tracks = [(drain, drains, y + 0.3 * h)]
                for s in sources:
                    sheet.cut(0, s, y + 0.65 * h, tie)
                sheet.wire("Metal2", strips[0], y + 0.65 * h, strips[-1], y + 0.65 * h, tie)
        else:
            tracks = [(source, sources, y + 0.3 * h), (drain, drains, y + 0.7 * h)]
        for net, where, track_y in tracks:
            for s in where:
                sheet.cut(0, s, track_y, net)
            sheet.wire("Metal2", strips[0], track_y, strips[-1], track_y, net)
            pins.append(Pin(net, "Metal2", track_y, strips[0], strips[-1], True))

        # gate line over the bar, left out where a Metal2 line would couple to the drain track
        if self.gate_down:
            pins.append(Pin(gate, "Metal1", gate_y, strips[0] + 0.1, strips[-1] - 0.1, False))
            return
        step = max(1, int(len(strips) / 3))
        for s in strips[::step] + [strips[-1]]:
            sheet.cut(0, s, gate_y, gate)
        sheet.wire("Metal2", strips[0], gate_y, strips[-1], gate_y, gate)
        pins.append(Pin(gate, "Metal2", gate_y, strips[0], strips[-1], True))


class Tie:
    """A vertical well tie inside a tall PMOS group, joined to the tap strip below it."""

    dummy = True
    fingers = 0

    def __init__(self):
        self.width = 1.4
        self.height = 0.0
        self.finger = 0.0

    def nets(self, tie):
        return set(), set()

    def draw(self, sheet, x, y, tap_y, tie, pins, top=None):
        # Draw it turned, since the PCell puts contact bars into a long strip, and let it
        # abut the tap strip, since overlapping contacts of two PCells form illegal bars.
        base = tap_y + TAP["pmos"]
        sheet.pcell("ntap1", x + 1.2, base, turn=1, w="%gu" % round(top - base, 3), l="1u")
        sheet.box("Metal1", x + 0.36, base - 0.5, x + 1.04, base + 0.5)


class Group:
    """Units of one kind over a shared tap, in their own well for PMOS."""

    def __init__(self, kind, tie, units, gates_down=False):
        # Send the gates of current sources to the channel below, where the tie rail shields
        # them from the drain rails; a bias line beside a drain rail closes a common-mode loop.
        for unit in units:
            unit.gate_down = gates_down and not unit.dummy and unit.device["nets"][2] == tie
        # Put well ties at the ends and the middle of a tall PMOS group, to hold LU.a.
        if kind == "pmos" and max(u.finger for u in units) > 15:
            middle = len(units) // 2
            units = [Tie()] + units[:middle] + [Tie()] + units[middle:] + [Tie()]
        self.kind, self.tie, self.units = kind, tie, units
        self.width = sum(u.width for u in units) + GAP * (len(units) - 1)
        self.height = TAP[kind] + TAP_GAP[kind] + max(u.height for u in units)

    def nets(self):
        up, down = set(), {self.tie}
        for unit in self.units:
            a, b = unit.nets(self.tie)
            up |= a
            down |= b
        return up, down

    def ties(self):
        return {self.tie}

    def draw(self, sheet, x, y0, pins):
        tap, gap = TAP[self.kind], TAP_GAP[self.kind]
        y = y0 + tap + gap
        top = y + max(u.finger for u in self.units)
        left = x
        for unit in self.units:
            if isinstance(unit, Tie):
                unit.draw(sheet, x, y, y0, self.tie, pins, top)
            else:
                unit.draw(sheet, x, y, y0, self.tie, pins)
                if self.kind == "pmos":
                    sheet.box("pSD", x - 0.3, y - 0.3, x + unit.width + 0.3, y + unit.finger + 0.3)
            x += unit.width + GAP
        right = x - GAP
        if self.kind == "pmos":
            sheet.pcell("ntap1", left, y0, w="%gu" % round(right - left, 3), l="1u")
            sheet.box("NWell", left - 0.31, y0 - 0.24, right + 0.31, top + 0.31)
        else:
            sheet.pcell("ptap1", left, y0, w="%gu" % round(right - left, 3), l="0.78u")
        tap_y = y0 + tap / 2
        sheet.wire("Metal2", left + 0.4, tap_y, right - 0.4, tap_y, self.tie, 0.5)
        count = int((right - left - 0.8) / 1.5) + 1
        for k in range(count + 1):
            sheet.cut(0, left + 0.4 + k * (right - left - 0.8) / count, tap_y, self.tie)
        pins.append(Pin(self.tie, "Metal2", tap_y, left + 0.4, right - 0.4, False))


class Resistor:
    """Kit resistors in series, each drawn as equal straight segments, joined in Metal1."""

    SPACE = {"rppd": 1.2, "rhigh": 1.1}

    def __init__(self, devices, segments=1, share=1):
        self.devices = devices if isinstance(devices, list) else [devices]
        for device in self.devices:
            device["share"] = device.get("share", 0) + 1 / share
        first = self.devices[0]
        self.model = first["model"]
        self.w = round(first["w"] / share, 4)
        self.l = round(first["l"] / segments, 4)
        self.segments = segments * len(self.devices)
        self.width = self.segments * self.w + (self.segments - 1) * self.SPACE[self.model]
        self.height = self.l + 1.6
        self.first = first["nets"][0]
        self.second = self.devices[-1]["nets"][1]

    def ties(self):
        return set()

    def nets(self):
        if self.segments % 2:
            return {self.second}, {self.first}
        return set(), {self.first, self.second}

    def draw(self, sheet, x, y0, pins):
        y = y0 + 0.8
        step = self.w + self.SPACE[self.model]
        for k in range(self.segments):
            sheet.pcell(self.model, x + k * step, y, w="%gu" % self.w, l="%gu" % self.l, b="0")

        # join the segments alternately at the top and the bottom
        for k in range(self.segments - 1):
            head = y + self.l + 0.13 if k % 2 == 0 else y - 0.43
            sheet.box("Metal1", x + k * step + 0.02, head, x + (k + 1) * step + self.w - 0.02, head + 0.3)

        # bring both ends of the chain to Metal2
        last_top = self.segments % 2 == 1
        last = x + (self.segments - 1) * step
        ends = [(self.first, x, y - 0.28, False), (self.second, last, y + self.l + 0.28 if last_top else y - 0.28, last_top)]
        for net, left, head_y, up in ends:
            sheet.cut(0, left + self.w / 2, head_y, net)
            sheet.box("Metal2", left + 0.02, head_y - 0.195, left + self.w - 0.02, head_y + 0.195, net)
            pins.append(Pin(net, "Metal2", head_y, left + 0.215, left + self.w - 0.215, up))


class Capacitor:
    """A kit MIM capacitor with both plates brought down to the channel below in Metal5."""

    def __init__(self, device):
        self.device = device
        device["share"] = device.get("share", 0) + 1
        self.side = device["w"]
        self.width = self.side + 1.2
        self.height = self.side + 4.7

    def ties(self):
        return set()

    def nets(self):
        return set(), set(self.device["nets"][:2])

    def draw(self, sheet, x, y0, pins):
        top_net, bottom_net = self.device["nets"][:2]
        cx, cy = x + 0.6, y0 + 4.1
        sheet.pcell("cmim", cx, cy, w="%gu" % self.side, l="%gu" % self.side)
        # Keep other Metal5 0.6 um from the wide plate (M5.f), plus margin.
        sheet.shapes["Metal5"].append((bottom_net, (cx - 1.0, cy - 1.0, cx + self.side + 1.0, cy + self.side + 1.0)))

        # top plate out through a TopMetal1 tab and a Metal5 island
        tab_x = cx + 1.3
        island_y = y0 + 1.8
        sheet.box("TopMetal1", tab_x - 0.82, island_y, tab_x + 0.82, cy + 1.5, top_net)
        sheet.cut(4, tab_x, island_y, top_net)
        pins.append(Pin(top_net, "Metal5", island_y, tab_x, tab_x, False))

        # bottom plate out through a Metal5 tab
        plate_x = cx + self.side - 1.0
        sheet.box("Metal5", plate_x - 0.31, cy - 0.6, plate_x + 0.31, island_y, bottom_net)
        pins.append(Pin(bottom_net, "Metal5", island_y, plate_x, plate_x, False))


class Row:
    def __init__(self, items, gap=2.0):
        self.items, self.gap = items, gap
        self.height = max(item.height for item in items)
        self.width = sum(item.width for item in items) + gap * (len(items) - 1)

    def nets(self):
        up, down = set(), set()
        for item in self.items:
            a, b = item.nets()
            up |= a
            down |= b
        return up, down

    def ties(self):
        return set().union(*(item.ties() for item in self.items))

    def draw(self, sheet, x, y0, pins):
        for item in self.items:
            item.draw(sheet, x, y0, pins)
            x += item.width + self.gap


# Routing

def stub(sheet, layer, net, x1, x2, y1, y2, start="Metal2"):
    """A vertical wire from a pin at y1 to a rail at y2, at the first x in range that clashes with nothing."""
    low, high = sorted((y1, y2))
    candidates = [x1 + k * 0.05 for k in range(int((x2 - x1) / 0.05) + 1)] or [x1]
    candidates.sort(key=lambda value: abs(value - (x1 + x2) / 2))
    # keep 1 um from other nets where the pin leaves room, to cut the coupling of long stubs
    for space in (1.0, CLEAR):
        free = [x for x in candidates if not sheet.clash(layer, net, (x - 0.195, low - 0.195, x + 0.195, high + 0.195), space)]
        if free:
            x = free[0]
            break
    else:
        raise RuntimeError("no room for a %s stub of %s at y %.2f" % (layer, net, y1))
    sheet.wire(layer, x, low, x, high, net)
    if start == "Metal1":
        sheet.cut(0, x, y1, net)
    if layer == "Metal3":
        sheet.cut(1, x, y1, net)
        sheet.cut(2, x, y2, net)
    else:
        sheet.cut(3, x, y2, net)
    return x


def route(sheet, places, channels):
    """Rails in every channel, stubs from every pin, and Metal5 trunks between channels.

    A channel has an upper half for the pins that come down from the row above and a lower
    half for those that go up from the row below, so that the two sets of stubs never cross.
    """
    rails = {}
    for index, (bottom, upper, lower) in enumerate(channels):
        order = [(net, "lower") for net in lower] + [(net, "upper") for net in upper]
        for k, (net, half) in enumerate(order):
            rails[(index, half, net)] = bottom + MARGIN + (k + 0.5) * PITCH

    spans = {}
    for above, pins in places:
        for pin in pins:
            key = (above, "lower", pin.net) if pin.up else (above - 1, "upper", pin.net)
            layer = "Metal5" if pin.layer == "Metal5" else "Metal3"
            x = stub(sheet, layer, pin.net, pin.x1, pin.x2, pin.y, rails[key], pin.layer)
            low, high = spans.get(key, (x, x))
            spans[key] = (min(low, x), max(high, x))

    rails_of = {}
    for key in spans:
        rails_of.setdefault(key[2], []).append(key)
    xs = [x for low, high in spans.values() for x in (low, high)]
    left, right = min(xs) - 20.0, max(xs) + 20.0
    placed = []

    # a Metal5 trunk near the middle of each net's stubs joins its rails
    trunks = {}
    for net in sorted(rails_of, key=lambda net: (net not in ("VDD", "VSS"), net)):
        keys = rails_of[net]
        if len(keys) < 2:
            continue
        width = POWER_WIDTH if net in ("VDD", "VSS") else WIRE
        ys = [rails[key] for key in keys]
        centres = sorted((spans[key][0] + spans[key][1]) / 2 for key in keys)
        start = centres[len(centres) // 2]
        candidates = sorted((left + 0.1 * k for k in range(int((right - left) / 0.1) + 1)), key=lambda x: abs(x - start))
        for x in candidates:
            box = (x - width / 2, min(ys) - 0.2, x + width / 2, max(ys) + 0.2)
            if sheet.clash("Metal5", net, box):
                continue
            if not any(overlaps(box, other, TRUNK_SPACE) for other in placed):
                placed.append(box)
                break
        else:
            raise RuntimeError("no room for a Metal5 trunk of %s" % net)
        trunks[net] = x
        sheet.wire("Metal5", x, min(ys), x, max(ys), net, width)
        for key in keys:
            low, high = spans[key]
            spans[key] = (min(low, x), max(high, x))
            sheet.cut(3, x, rails[key], net)

    for key, (low, high) in spans.items():
        sheet.wire("Metal4", low, rails[key], high, rails[key], key[2])

    # label every port on its trunk, or on its one rail
    for net in PORTS:
        if net in trunks:
            ys = [rails[key] for key in rails_of[net]]
            sheet.label(net, "Metal5", trunks[net], (min(ys) + max(ys)) / 2)
        elif net in rails_of:
            key = rails_of[net][0]
            sheet.label(net, "Metal4", sum(spans[key]) / 2, rails[key])
        else:
            raise RuntimeError("port %s reaches no rail" % net)
    return trunks


# Floorplan

def split(device, per):
    fingers = device["ng"]
    sizes = [per] * (fingers // per) + ([fingers % per] if fingers % per else [])
    return [Mos(device, n) for n in sizes]


def interleave(first, second):
    out = []
    for k in range(max(len(first), len(second))):
        pair = [first[k]] if k < len(first) else []
        pair += [second[k]] if k < len(second) else []
        out += pair if k % 2 == 0 else pair[::-1]
    return out


def centroid(first, second):
    """ABBA order along one row, so that both devices share their centre."""
    out = []
    for k in range(0, max(len(first), len(second)), 2):
        a = first[k:k + 2]
        b = second[k:k + 2]
        quad = a[:1] + b + a[1:]
        out += quad if (k // 2) % 2 == 0 else [u for u in (b[:1] + a + b[1:])]
    return out


def padded(units):
    """Units with a one-finger dummy at each end."""
    return [Mos(None, 1, units[0].device)] + units + [Mos(None, 1, units[-1].device)]


def build(folder):
    subckts = read_subckts(folder, ["herd_stage1", "herd_stage2", "herd_cmfb", "herd_ota"])
    devices = flatten(subckts, "herd_ota")
    print("layout: %d kit devices in herd_ota" % len(devices))

    def dev(name):
        return devices[name]

    def bulk(name):
        return dev(name)["nets"][3]

    rows = []

    # stage-1 loads in P, N, N, P rows with the VBN mirrors in their middles
    # Each row holds one side only, so that X1P and X1N never share a channel and their rails stay short.
    positive = split(dev("XSTAGE1.XMLOADP"), 2)
    negative = split(dev("XSTAGE1.XMLOADN"), 2)
    mirrors = split(dev("XSTAGE1.XMVBN"), 2) + split(dev("XCMFB.XMCBN"), 2)
    half_p, half_n = (len(positive) + 1) // 2, (len(negative) + 1) // 2
    sides = [positive[:half_p], negative[:half_n], negative[half_n:], positive[half_p:]]
    for k, units in enumerate(sides):
        middle = mirrors[k::len(sides)]
        cut = len(units) // 2
        rows.append(Row([Group("nmos", "VSS", padded(units[:cut] + middle + units[cut:]), gates_down=True)]))

    # stage-2 drivers and the small NMOS of the CM loop
    drivers = centroid(split(dev("XSTAGE2.XMDRVP"), 2), split(dev("XSTAGE2.XMDRVN"), 2))
    small = []
    for name in ("XSTAGE1.XMCMP", "XSTAGE1.XMCMN", "XCMFB.XMCMO", "XCMFB.XMCX", "XCMFB.XMDUMP"):
        small += split(dev(name), 2)

    # any other NMOS, such as the start-up clamps, joins the small ones
    placed = {"XSTAGE1.XMLOADP", "XSTAGE1.XMLOADN", "XSTAGE1.XMVBN", "XCMFB.XMCBN", "XSTAGE2.XMDRVP", "XSTAGE2.XMDRVN",
              "XSTAGE1.XMCMP", "XSTAGE1.XMCMN", "XCMFB.XMCMO", "XCMFB.XMCX", "XCMFB.XMDUMP"}
    for name in devices:
        if name not in placed and devices[name]["model"] == "sg13_lv_nmos":
            small += split(dev(name), 2)
    rows.append(Row([Group("nmos", "VSS", padded(drivers)), Group("nmos", "VSS", padded(small))], gap=GROUP_GAP["nmos"]))

    # PMOS current sources on VBP and VBC
    rows.append(Row([Group("pmos", "VDD", padded(interleave(split(dev("XSTAGE2.XMLOADP"), 6), split(dev("XSTAGE2.XMLOADN"), 6))), gates_down=True)]))
    sources = split(dev("XSTAGE1.XMTAIL"), 4) + split(dev("XSTAGE1.XMRTAIL"), 4)
    sources += split(dev("XCMFB.XMCBP"), 4) + split(dev("XCMFB.XMTAIL"), 4) + split(dev("XCMFB.XMDSRC"), 4)
    rows.append(Row([Group("pmos", "VDD", padded(sources), gates_down=True)]))

    # input pair, replica pair and CMFB pair, each in its own well
    pair = centroid(split(dev("XSTAGE1.XMINP"), 2), split(dev("XSTAGE1.XMINN"), 2))
    replica = [Mos(dev("XSTAGE1.XMRINP"), dev("XSTAGE1.XMRINP")["ng"]), Mos(dev("XSTAGE1.XMRINN"), dev("XSTAGE1.XMRINN")["ng"])]
    sense = centroid(split(dev("XCMFB.XMSEN"), 1), split(dev("XCMFB.XMREF"), 1))
    pairs = Row([
        Group("pmos", bulk("XSTAGE1.XMINP"), padded(pair)),
        Group("pmos", bulk("XSTAGE1.XMRINP"), padded(replica)),
        Group("pmos", bulk("XCMFB.XMSEN"), padded(sense)),
    ], gap=GROUP_GAP["pmos"])

    # degeneration halves interdigitated, replica string and nulling resistors beside the pairs
    rdeg = [Resistor(dev(name), share=2) for name in ("XSTAGE1.XRDEGP", "XSTAGE1.XRDEGN")]
    resistors = [rdeg[0], rdeg[1], Resistor(dev("XSTAGE1.XRDEGN"), share=2), Resistor(dev("XSTAGE1.XRDEGP"), share=2)]
    replica_string = sorted((name for name in devices if name.startswith("XSTAGE1.XRRDEG")), key=lambda name: int(re.sub(r"\D", "", name)))
    resistors.append(Resistor([dev(name) for name in replica_string]))
    resistors += [Resistor(dev("XSTAGE2.XRZP")), Resistor(dev("XSTAGE2.XRZN"))]
    rows.append(Row([pairs, Row(resistors)], gap=GROUP_GAP["pmos"]))

    # sense and reference dividers, alternating, each arm a series string of segments about 45 um long
    def string(prefix):
        names = [name for name in devices if re.fullmatch(re.escape(prefix) + r"\d*", name)]
        return [dev(name) for name in sorted(names, key=lambda name: int(re.sub(r"\D", "", name[len(prefix):]) or 0))]

    dividers = []
    for side in ("P", "N", "A", "B"):
        for prefix in ("XCMFB.XRSEN" + side, "XCMFB.XRREF" + side):
            arm = string(prefix)
            segments = max(1, round(arm[0]["l"] / 45))
            if (segments * len(arm)) % 2:
                segments += 1
            dividers.append(Resistor(arm, segments=segments))
    rows.append(Row(dividers))

    # MIM capacitors, the small ones first so that fewer trunks pass the row of large ones
    rows.append(Row([Capacitor(dev(name)) for name in ("XSTAGE2.XCCP", "XCMFB.XCSENP", "XCMFB.XCREFP", "XCMFB.XCREFN", "XCMFB.XCSENN", "XSTAGE2.XCCN")], gap=5.0))
    rows.append(Row([Capacitor(dev("XCMFB.XC%s%s" % (kind, side))) for kind in ("SEN", "REF") for side in "AB"], gap=5.0))

    # check that every device is drawn exactly once
    wrong = [name for name, device in devices.items() if abs(device.get("share", 0) - 1) > 1e-6]
    if wrong:
        raise RuntimeError("devices not drawn exactly once: %s" % ", ".join(sorted(wrong)))

    # channels between the rows, with rails for the nets that meet there
    channel_nets = []
    for k in range(len(rows) + 1):
        # tie rails lowest in the upper half, as a shield between the two halves
        upper = sorted(rows[k].nets()[1], key=lambda net: (net not in rows[k].ties(), net)) if k < len(rows) else []
        lower = sorted(rows[k - 1].nets()[0]) if k > 0 else []
        channel_nets.append((upper, lower))

    sheet = Sheet("herd_ota")
    width = max(row.width for row in rows)
    channels, places = [], []
    y = 0.0
    for k, row in enumerate(rows):
        upper, lower = channel_nets[k]
        channels.append((y, upper, lower))
        y += (len(upper) + len(lower)) * PITCH + 2 * MARGIN
        pins = []
        row.draw(sheet, (width - row.width) / 2, y, pins)
        places.append((k + 1, pins))
        y += row.height
    channels.append((y,) + channel_nets[-1])
    route(sheet, places, channels)
    print("layout: %d rows, %.1f um by %.1f um" % (len(rows), sheet.top.bbox().width() / 1000, sheet.top.bbox().height() / 1000))
    return sheet, devices


def main():
    parser = argparse.ArgumentParser(description="Draw the HERD OTA core from its SPICE files.")
    parser.add_argument("--circuits", default="circuits")
    parser.add_argument("--gds", default="build/layout/herd_ota.gds")
    args = parser.parse_args()
    print("layout: reading sizes from %s" % args.circuits)
    sheet, _ = build(args.circuits)
    os.makedirs(os.path.dirname(args.gds) or ".", exist_ok=True)
    sheet.layout.write(args.gds)
    print("layout: wrote %s" % args.gds)


if __name__ == "__main__":
    main()
