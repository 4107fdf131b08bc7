#!/usr/bin/env python3
# HERD OTA core layout

import argparse
import math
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
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
PORTS = ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VOCM", "VBP", "CMO", "CMG", "X1P", "X1N"]
FILES = ["herd_stage1", "herd_stage2", "herd_cmfb", "herd_ota"]

WIRE = 0.28         # signal width, wide enough to enclose a via on either axis
OVERHANG = 0.15     # wire past its last via, for the 0.05 um end enclosure
SPACE = 0.24        # between wires of different nets
GAP = 0.6           # Activ space between pieces of a row
TAP = {"nmos": (0.78, 0.6), "pmos": (1.0, 0.8)}   # tap height, tap to device (ntap1 must be 1 um for NBL.a)


def grid(value):
    return round(value * 100) / 100


def nm(value):
    return int(round(value * 200)) * 5


# Netlist

def number(text):
    scale = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


def read_devices(folder):
    """Kit devices of herd_ota by instance path, with their nets on the top level."""
    subckts = {}
    for name in FILES:
        current = None
        for line in open(os.path.join(folder, name + ".sp")):
            words = line.split("$")[0].split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                current = subckts[words[1]] = {"ports": words[2:], "instances": []}
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and words[0][0].upper() == "X":
                plain = [w for w in words if "=" not in w]
                params = dict(w.lower().split("=", 1) for w in words if "=" in w)
                current["instances"].append((plain[0], plain[1:-1], plain[-1], params))

    devices = {}

    def walk(name, mapping, path):
        for instance, nodes, model, params in subckts[name]["instances"]:
            nets = [mapping.get(node, path + "." + node if path else node) for node in nodes]
            key = path + "." + instance if path else instance
            if model in subckts:
                walk(model, dict(zip(subckts[model]["ports"], nets)), key)
            else:
                devices[key] = {"model": model, "nets": nets, "w": number(params["w"]), "l": number(params["l"]),
                                "ng": int(params.get("ng", 1)), "drawn": 0.0}

    walk("herd_ota", {port: port for port in subckts["herd_ota"]["ports"]}, "")
    return devices


# Drawing helpers

class Sheet:
    def __init__(self, devices):
        self.devices = devices
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("herd_ota")
        self.pcells = {}
        self.lines = {metal: [] for metal in METALS}

    def device(self, name):
        if name not in self.devices:
            raise SystemExit("layout: the script places %s, which the netlist lacks" % name)
        return self.devices[name]

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.top.shapes(self.layout.layer(*LAYER[layer])).insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))

    def pcell(self, name, x, y, turn=0, flip=False, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params)
        trans = db.Trans(turn, flip, nm(x), nm(y))
        self.top.insert(db.CellInstArray(self.pcells[key].cell_index(), trans))
        return self.pcells[key].dbbox().transformed(db.DCplxTrans(1, 90 * turn, flip, x, y))

    def wire(self, layer, net, x1, y1, x2, y2, width=WIRE):
        """A straight wire between two via centres, drawn past them by the end overhang."""
        x1, y1, x2, y2 = grid(x1), grid(y1), grid(x2), grid(y2)
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.box(layer, *extent(layer, x1, y1, x2, y2, width))
        self.lines[layer].append((net, x1, y1, x2, y2, width))

    def cut(self, level, x, y):
        """One via from METALS[level] up, on a wire that encloses it; Metal1 gets its own pad."""
        x, y = grid(x), grid(y)
        name = ["Via1", "Via2", "Via3", "Via4"][level]
        self.box(name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        if level == 0:
            self.box("Metal1", x - 0.155, y - 0.155, x + 0.155, y + 0.155)

    def label(self, net, layer, x, y):
        number_ = LAYER[layer][0]
        self.top.shapes(self.layout.layer(number_, 2)).insert(db.Box(nm(x) - 100, nm(y) - 100, nm(x) + 100, nm(y) + 100))
        for purpose in (2, 25):
            self.top.shapes(self.layout.layer(number_, purpose)).insert(db.Text(net, db.Trans(nm(x), nm(y))))

    def connect(self):
        """Drop a via wherever two wires of one net cross on neighbouring metals, and check spacing."""
        for level in range(1, 4):
            lower, upper = self.lines[METALS[level]], self.lines[METALS[level + 1]]
            for net, ax1, ay1, ax2, ay2, _ in lower:
                for other, bx1, by1, bx2, by2, _ in upper:
                    if net == other and ax1 <= bx2 and bx1 <= ax2 and ay1 <= by2 and by1 <= ay2:
                        self.cut(level, max(ax1, bx1), max(ay1, by1))
        boxes = {metal: [(line[0], extent(metal, *line[1:])) for line in self.lines[metal]] for metal in METALS[1:4]}
        for metal, items in boxes.items():
            items.sort(key=lambda item: item[1][0])
            for k, (net, a) in enumerate(items):
                for other, b in items[k + 1:]:
                    if b[0] > a[2] + SPACE:
                        break
                    if net != other and max(b[0] - a[2], a[0] - b[2], b[1] - a[3], a[1] - b[3]) < SPACE - 1e-6:
                        raise SystemExit("layout: %s of %s %s and %s %s too close" % (metal, net, box_text(a), other, box_text(b)))


def box_text(box):
    return "(%.2f, %.2f; %.2f, %.2f)" % tuple(box)


def extent(layer, x1, y1, x2, y2, width):
    """The box of a wire, with a lone via's wire stretched along its layer's direction to the minimum area."""
    if (x1, y1) == (x2, y2):
        if layer == "Metal3":
            return x1 - width / 2, y1 - 0.26, x1 + width / 2, y1 + 0.26
        return x1 - 0.26, y1 - width / 2, x1 + 0.26, y1 + width / 2
    if x1 == x2:
        return x1 - width / 2, y1 - OVERHANG, x1 + width / 2, y2 + OVERHANG
    return x1 - OVERHANG, y1 - width / 2, x2 + OVERHANG, y1 + width / 2


# Transistor rows

class Row:
    """Groups of kit transistors side by side over one tap, each strip dropped on its net's track.

    Each group is packed around its own centre. tracks gives each drain or source net its Metal2
    track as a height above the devices, and gates gives each gate net a level above the gate
    bars (0 on the bar, 1 and 2 above it). rail stretches the tap's Metal2 rail to the power risers.
    """

    def __init__(self, sheet, kind, y0, tie, groups, tracks, gates, rail=None, shield=False):
        self.sheet, self.kind, self.tie = sheet, kind, tie
        self.tracks, self.gates, self.shield = tracks, gates, shield
        tap, tap_gap = TAP[kind]
        self.y0, self.y = y0, y0 + tap + tap_gap
        self.segments = []
        placed = []
        for centre, pieces in groups:
            widths = [1.4 if name == "tie" else fingers * (sheet.device(name.lstrip("^~"))["l"] + 0.38) + 0.3
                      for name, fingers in pieces]
            x = grid(centre - (sum(widths) + GAP * (len(widths) - 1)) / 2)
            for (name, fingers), width in zip(pieces, widths):
                placed.append((name, fingers, x))
                x += width + GAP
        self.left = placed[0][2]
        self.right = x - GAP
        self.top = self.y + max(self.finger(name) for name, _, _ in placed if name != "tie")
        for name, fingers, x in placed:
            if name == "tie":
                self.well_tie(x)
            else:
                self.piece(name, fingers, x)
        self.tap(rail or (self.left + 0.4, self.right - 0.4))
        self.merge()

    def finger(self, name):
        device = self.sheet.device(name.lstrip("^~"))
        return round(device["w"] / device["ng"], 4)

    def piece(self, name, fingers, x):
        """Draw a piece; a name that starts with ^ is drawn mirrored, one with ~ is a dummy."""
        sheet = self.sheet
        flip = name.startswith("^")
        name = name.lstrip("^")
        dummy = name.startswith("~")
        device = sheet.device(name.lstrip("~"))
        if not dummy:
            device["drawn"] += fingers / device["ng"]
        h, length = self.finger(name), device["l"]
        pitch = length + 0.38
        y, top = self.y, self.y + h
        params = {"w": "%gu" % round(h * fingers, 4), "l": "%gu" % length, "ng": str(fingers)}
        if flip:
            sheet.pcell(self.kind, x + fingers * pitch + 0.3, y, turn=2, flip=True, **params)
        else:
            sheet.pcell(self.kind, x, y, **params)
        strips = [grid(x + 0.15 + k * pitch) for k in range(fingers + 1)]
        if flip:
            strips.reverse()
        if self.kind == "pmos":
            sheet.box("pSD", x - 0.3, y - 0.3, x + fingers * pitch + 0.6, top + 0.3)

        # join the gate fingers under a contacted bar
        sheet.box("GatPoly", x + 0.3, top + 0.12, x + fingers * pitch, top + 0.52)
        sheet.box("Metal1", min(strips) - 0.08, top + 0.22, max(strips) + 0.08, top + 0.48)
        count = max(1, min(8, int((length - 0.3) / 0.34 + 1e-6) + 1))
        for k in range(fingers):
            centre = x + 0.34 + k * pitch + length / 2
            for c in range(count):
                cx = centre + (c - (count - 1) / 2) * 0.34
                sheet.box("Cont", cx - 0.08, top + 0.27, cx + 0.08, top + 0.43)

        # dummies: every strip and the gate on the tie
        if dummy:
            for s in strips:
                sheet.box("Metal1", s - 0.08, self.y0 + 0.3, s + 0.08, top + 0.3)
            return

        drain, gate, source, _ = device["nets"]
        for k, s in enumerate(strips):
            net = source if k % 2 == 0 else drain
            if net == self.tie:
                sheet.box("Metal1", s - 0.08, self.y0 + 0.3, s + 0.08, y + 0.2)
                if not self.shield:
                    continue
            self.segments.append((net, grid(y + self.track(net)), s))

        # gate line on the bar, or a Metal1 riser up to a higher level
        level = self.gates[gate]
        gate_y = grid(top + 0.35 + 0.65 * level)
        if level:
            middle = strips[len(strips) // 2]
            sheet.box("Metal1", middle - 0.155, top + 0.3, middle + 0.155, gate_y + 0.155)
            self.segments.append((gate, gate_y, middle))
        else:
            for s in strips[::2]:
                self.segments.append((gate, gate_y, s))

    def track(self, net):
        if net not in self.tracks:
            raise SystemExit("layout: no track for %s in a row at y %.2f" % (net, self.y0))
        return self.tracks[net]

    def well_tie(self, x):
        # A turned ntap1 abuts the tap strip, since an ntap1 drawn tall fills its strip with
        # contact bars and overlapping contacts of two PCells form illegal bars.
        base = self.y0 + TAP["pmos"][0]
        self.sheet.pcell("ntap1", x + 1.2, base, turn=1, w="%gu" % round(self.top - base, 3), l="1u")
        self.sheet.box("Metal1", x + 0.36, base - 0.5, x + 1.04, base + 0.5)

    def tap(self, rail):
        sheet, left, right = self.sheet, self.left, self.right
        if self.kind == "pmos":
            sheet.pcell("ntap1", left, self.y0, w="%gu" % round(right - left, 3), l="1u")
            sheet.box("NWell", left - 0.31, self.y0 - 0.24, right + 0.31, self.top + 0.31)
        else:
            sheet.pcell("ptap1", left, self.y0, w="%gu" % round(right - left, 3), l="0.78u")
        self.rail = grid(self.y0 + TAP[self.kind][0] / 2)
        sheet.wire("Metal2", self.tie, rail[0], self.rail, rail[1], self.rail, 0.5)
        count = int((right - left - 0.8) / 1.5) + 1
        for k in range(count + 1):
            sheet.cut(0, left + 0.4 + k * (right - left - 0.8) / count, self.rail)

    def merge(self):
        """Draw the tracks, one wire over each run of strips of one net at one height.

        A run stops where a wire of another net would come within a track pitch.
        """
        runs = []
        segments = sorted(set(self.segments), key=lambda segment: (segment[1], segment[2]))
        for net, y, x in segments:
            self.sheet.cut(0, x, y)
            if runs and runs[-1][0] == net and runs[-1][3] == y and not any(
                    other != net and abs(v - y) < 0.6 and runs[-1][2] - 0.6 < u < x + 0.6 for other, v, u in segments):
                runs[-1][2] = x
            else:
                runs.append([net, x, x, y])
        self.runs = {}
        for net, x1, x2, y in runs:
            self.sheet.wire("Metal2", net, x1, y, x2, y)
            self.runs.setdefault(net, []).append((x1, x2, y))

    def at(self, net, index=0):
        """The Metal2 run of a net, left to right."""
        return sorted(self.runs[net])[index]


PAIRS = [("XSTAGE1.XMINP", "XSTAGE1.XMINN"), ("XSTAGE1.XMRINP", "XSTAGE1.XMRINN"),
         ("XSTAGE1.XMLOADP", "XSTAGE1.XMLOADN"), ("XSTAGE1.XMCMP", "XSTAGE1.XMCMN"),
         ("XSTAGE2.XMDRVP", "XSTAGE2.XMDRVN"), ("XSTAGE2.XMLOADP", "XSTAGE2.XMLOADN"),
         ("XCMFB.XMSEN", "XCMFB.XMREF"), ("XCMFB.XMSUP", "XCMFB.XMSUN"), ("XCMFB.XMSUA", "XCMFB.XMSUB")]
PARTNER = dict(PAIRS + [(b, a) for a, b in PAIRS])


def mirror(pieces):
    """A half row and its mirror image, with each device of a pair taking its partner's place."""
    def partner(name):
        dummy = "~" if name.startswith("~") else ""
        return dummy + PARTNER.get(name.lstrip("~"), name.lstrip("~"))
    return pieces + [(partner(name) if name == "tie" else "^" + partner(name), fingers) for name, fingers in reversed(pieces)]


# Resistors and capacitors

def resistor(sheet, name, x, y, share=1, parts=1, turn=0):
    """One straight segment of a kit resistor, a share of its width and a part of its length.

    Returns the centres of the two Metal1 heads, the first one at the PCell's origin side.
    """
    device = sheet.device(name)
    device["drawn"] += 1 / (share * parts)
    w, l = round(device["w"] / share, 4), round(device["l"] / parts, 4)
    sheet.pcell(device["model"], x, y, turn=turn, w="%gu" % w, l="%gu" % l, b="0")
    heads = [(w / 2, -0.28), (w / 2, l + 0.28)]
    if turn == 1:
        heads = [(-b, a) for a, b in heads]
    elif turn == 3:
        heads = [(b, -a) for a, b in heads]
    return [(grid(x + a), grid(y + b)) for a, b in heads]


def capacitor(sheet, name, x, y, side=-1):
    """A kit MIM capacitor with its plates brought out below (side -1) or above (side 1) in Metal5.

    Returns the Via4 points of the top plate and the bottom plate, in that order.
    """
    device = sheet.device(name)
    device["drawn"] += 1
    size = device["w"]
    sheet.pcell("cmim", x, y, w="%gu" % size, l="%gu" % device["l"])
    edge = y if side < 0 else y + size
    outside = grid(edge + side * 2.3)

    # top plate through a TopMetal1 tab, a TopVia1 and a Metal5 island, 1.3 um clear of the plate (M5.f)
    tab = grid(x + 1.3)
    sheet.box("TopMetal1", tab - 0.82, outside, tab + 0.82, edge - side * 1.5)
    sheet.box("TopVia1", tab - 0.21, outside - 0.21, tab + 0.21, outside + 0.21)
    sheet.box("TopMetal1", tab - 0.82, outside - 0.82, tab + 0.82, outside + 0.82)
    sheet.box("Metal5", tab - 0.31, outside - 0.31, tab + 0.31, outside + 0.31)

    # bottom plate through a Metal5 tab, its via 1.1 um nearer than the island
    plate, near = grid(x + size - 1.0), grid(edge + side * 1.2)
    sheet.box("Metal5", plate - 0.31, edge - side * 0.6, plate + 0.31, near + side * 0.31)
    for point in ((tab, outside), (plate, near)):
        sheet.cut(3, *point)
    return (tab, outside), (plate, near)


# Floorplan

def build(devices):
    sheet = Sheet(devices)
    rows = {}

    # stage-1 loads, six rows with the VBN diode and the CMFB tail mirror at the ends
    y = 0.0
    for k, middle in enumerate(["XSTAGE1.XMVBN"] * 4 + ["XCMFB.XMCBN"] * 2):
        rows["load%d" % k] = Row(sheet, "nmos", y, "VSS", [(0.0, mirror([(middle, 2), ("XSTAGE1.XMLOADP", 5)]))],
                                 tracks={"X1P": 1.89, "X1N": 1.89, "VBN": 1.89, "XCMFB.VBC": 1.89}, gates={"VBN": 0},
                                 rail=(-64.5, 64.5))
        y += 6.1

    # input pair in common centroid with dummies, replica and CMFB pairs in their own wells
    y += 2.0
    pair = [("tie", 0), ("~XSTAGE1.XMINP", 1)] + [("XSTAGE1.XMIN" + side, 2) for side in "PNNP"] + [("tie", 0)]
    pair = pair[:-1] + [("tie", 0)] + [("XSTAGE1.XMIN" + side, 2) for side in "NPPN"] + [("~XSTAGE1.XMINN", 1), ("tie", 0)]
    rows["pair"] = Row(sheet, "pmos", y, "XSTAGE1.TAIL", [(0.0, pair)],
                       tracks={"XSTAGE1.SP": 2.0, "X1P": 9.0, "X1N": 16.5, "XSTAGE1.SN": 23.5}, gates={"INP": 0, "INN": 1})
    for side, x in (("P", -29.0), ("N", 29.0)):
        rows["replica" + side] = Row(sheet, "pmos", y, "XSTAGE1.RTAIL", [(x, [("tie", 0), ("XSTAGE1.XMRIN" + side, 2), ("tie", 0)])],
                                     tracks={"XSTAGE1.RS": 2.0, "VBN": 16.5}, gates={"IN" + side: 0})
    for name, x in (("XCMFB.XMSEN", -41.0), ("XCMFB.XMREF", 41.0)):
        rows[name] = Row(sheet, "pmos", y, "XCMFB.CTAIL", [(x, [(name, 4)])],
                         tracks={"CMO": 6.0, "XCMFB.DUMP": 6.0}, gates={"XCMFB.SENSE": 0, "XCMFB.REF": 0})

    # degeneration halves interdigitated, replica string beside them
    y = 70.0
    heads = {}
    for k, side in enumerate("PNPN"):
        heads[side + str(k)] = resistor(sheet, "XSTAGE1.XRDEG" + side, -5.0 + 3.0 * k, y, share=2)
    heads["R1"] = resistor(sheet, "XSTAGE1.XRRDEG1", -13.0, y)
    heads["R2"] = resistor(sheet, "XSTAGE1.XRRDEG2", -9.0, y)

    # PMOS current sources on VBP and VBC
    y = 77.0
    rows["sources"] = Row(sheet, "pmos", y, "VDD", [
        (-44.3, [("XCMFB.XMTAIL", 6)]), (-30.0, [("XSTAGE1.XMRTAIL", 8)]), (0.0, [("XSTAGE1.XMTAIL", 32)]),
        (40.0, [("XCMFB.XMDSRC", 1), ("XCMFB.XMCBP", 4), ("XCMFB.XMTAIL", 6)])],
        tracks={"XSTAGE1.TAIL": 1.0, "XSTAGE1.RTAIL": 1.0, "XCMFB.CTAIL": 1.0, "XCMFB.VBC": 1.0, "XCMFB.SAT": 1.0},
        gates={"VBP": 0, "XCMFB.VBC": 0}, rail=(-63.0, 63.0))

    # CMFB diodes, mirror, power-up detector and start-up clamps
    y = 83.5
    rows["cmfb"] = Row(sheet, "nmos", y, "VSS", [
        (-10.0, [("XCMFB.XMCMO", 1), ("XCMFB.XMCX", 6), ("XCMFB.XMDUMP", 7), ("XCMFB.XMDET", 5)]),
        (30.0, [("XCMFB.XMSUA", 1), ("XCMFB.XMSUB", 1), ("XCMFB.XMCHG", 1)])],
        tracks={"CMO": 1.2, "XCMFB.DUMP": 1.2, "XCMFB.SAT": 1.2, "XCMFB.REF": 1.5, "VOCM": 0.5, "VDD": 1.5, "XCMFB.SENSE": 0.5},
        gates={"CMO": 0, "XCMFB.DUMP": 0, "XCMFB.REF": 0, "XCMFB.SAT": 0}, rail=(-64.5, 64.5))

    # stage-2 drivers with the CMFB shares and the start-up clamps of the outputs
    y = 90.3
    rows["drivers"] = Row(sheet, "nmos", y, "VSS", [
        (0.0, mirror([("XCMFB.XMSUP", 1), ("XSTAGE1.XMCMP", 2), ("~XSTAGE2.XMDRVP", 1), ("XSTAGE2.XMDRVP", 4)]))],
        tracks={"OUTP": 0.5, "OUTN": 0.5, "X1P": 1.3, "X1N": 1.3, "XCMFB.SENSE": 1.5},
        gates={"X1P": 0, "X1N": 0, "CMG": 0, "XCMFB.SENSE": 0}, rail=(-64.5, 64.5))
    heads["ZP"] = resistor(sheet, "XSTAGE2.XRZP", -16.5, y + 5.0, turn=1)
    heads["ZN"] = resistor(sheet, "XSTAGE2.XRZN", 16.5, y + 7.0, turn=3)

    # stage-2 loads, a VDD track between each drain track and the VBP gate line
    for k in range(3):
        y = 105.5 + 5.0 * k
        rows["loads2_%d" % k] = Row(sheet, "pmos", y, "VDD", [(0.0, mirror([("XSTAGE2.XMLOADP", 20)]))],
                                    tracks={"OUTP": 0.6, "OUTN": 0.6, "VDD": 1.4}, gates={"VBP": 0},
                                    rail=(-63.0, 63.0), shield=True)
    sheet.box("NWell", -29.31, 105.26, 29.31, 115.3)

    # sense and reference dividers, each device in two segments, the P and A arms left of the axis
    top = 121.5
    y = top + 2.0
    ends = {}
    arms = [("XRSENP", "XRSENN"), ("XRSENA", "XRSENB"), ("XRREFP", "XRREFN"), ("XRREFA", "XRREFB")]
    for side in (-1, 1):
        for k, pair_ in enumerate(arms):
            name = "XCMFB." + pair_[side > 0]
            points = []
            for j in range(8):
                centre = side * (50.35 - 1.6 * (8 * k + j))
                points.append(resistor(sheet, name + str(j // 2 + 1), centre - 0.25, y, parts=2))
            for j in range(7):
                end = 1 if j % 2 == 0 else 0
                link(sheet, points[j][end], points[j + 1][end])
            ends[name] = (points[0][0], points[-1][0])
    for first, second, end in (("XRSENP", "XRSENA", 0), ("XRREFP", "XRREFA", 0), ("XRSENN", "XRSENB", 0),
                               ("XRREFN", "XRREFB", 0), ("XRREFA", "XRREFB", 1)):
        link(sheet, ends["XCMFB." + first][1], ends["XCMFB." + second][end])

    # MIM capacitors over the dividers and in the side columns
    caps = {}
    for name, x, y, side in (("XCMFB.XCSENA", -42.0, top + 4.5, -1), ("XCMFB.XCSENB", 0.6, top + 4.5, -1),
                             ("XCMFB.XCREFA", -42.0, top + 47.3, 1), ("XCMFB.XCREFB", 0.6, top + 47.3, 1),
                             ("XSTAGE2.XCCP", -66.0, top + 4.5, 1), ("XSTAGE2.XCCN", 44.4, top + 4.5, 1),
                             ("XCMFB.XCSENP", -66.0, top + 31.0, 1), ("XCMFB.XCSENN", 55.0, top + 31.0, 1),
                             ("XCMFB.XCREFP", -66.0, top + 47.0, 1), ("XCMFB.XCREFN", 55.0, top + 47.0, 1)):
        caps[name] = capacitor(sheet, name, x, y, side)
    route(sheet, rows, heads, ends, caps, top)
    return sheet, rows


def link(sheet, a, b):
    """A Metal1 strap between two resistor heads."""
    sheet.box("Metal1", min(a[0], b[0]) - 0.23, a[1] - 0.13, max(a[0], b[0]) + 0.23, a[1] + 0.13)


# Routing

def route(sheet, rows, heads, ends, caps, top):
    def m2(net, y, x1, x2):
        sheet.wire("Metal2", net, x1, y, x2, y)

    def m3(net, x, y1, y2, width=WIRE):
        sheet.wire("Metal3", net, x, y1, x, y2, width)

    def m4(net, y, x1, x2, width=WIRE):
        sheet.wire("Metal4", net, x1, y, x2, y, width)

    def head(net, point, down_to=None):
        """A via from a resistor head to Metal2, and a Metal3 drop to a Metal4 line."""
        sheet.cut(0, *point)
        m2(net, point[1], point[0], point[0])
        if down_to is not None:
            m3(net, point[0], point[1], down_to)

    # supplies: VSS risers at the edges, VDD risers inside them
    for x in (-64.5, 64.5):
        m3("VSS", x, 0.39, top + 89.3, 1.0)
    for x in (-63.0, 63.0):
        m3("VDD", x, 77.5, 116.0)
    m2("VDD", 86.38, 34.51, 63.0)

    # stage-1 loads and the replica's VBN, the CMFB tail mirror's VBC
    for x in (-53.5, 53.5):
        m3("VBN", x, 3.27, 36.0)
        for k in range(4):
            m2("VBN", 3.27 + 6.1 * k, x, math.copysign(51.63, x))
    for x in (-29.0, 29.0):
        m3("VBN", x, 36.0, 56.9)
    for x in (-50.0, 50.0):
        m3("XCMFB.VBC", x, 27.67, 81.15)
        for y in (27.67, 33.77):
            m2("XCMFB.VBC", y, x, math.copysign(51.63, x))
    m3("XCMFB.VBC", 33.0, 79.8, 81.15)

    # first-stage outputs from the loads through the pair to the drivers, shares and nulling resistors
    for net, x, side in (("X1P", -10.77, -1), ("X1N", 10.77, 1)):
        m3(net, x, 3.27, 103.28)
        m2(net, 103.28, x, side * 6.13)
        m2(net, 96.3, x, side * 16.22)
    for net, x, head_x in (("XSTAGE2.ZP", -40.0, -36.78), ("XSTAGE2.ZN", 40.0, 36.78)):
        m2(net, 96.3, head_x, x)
        m3(net, x, 96.3, top + 28.4)
    for name in ("ZP", "ZN"):
        sheet.cut(0, *heads[name][0])
        sheet.cut(0, *heads[name][1])

    # tail, degeneration and replica string
    m3("XSTAGE1.TAIL", 0.0, 39.1, 79.8)
    tail_y, source_y = heads["P0"][0][1], heads["P0"][1][1]
    for k in "P0 N1 P2 N3".split():
        sheet.cut(0, *heads[k][0])
    m2("XSTAGE1.TAIL", tail_y, -4.5, 4.5)
    for k in ("P0", "P2"):
        sheet.cut(0, *heads[k][1])
    m2("XSTAGE1.SP", source_y, -4.5, 1.5)
    for k in ("N1", "N3"):
        x = heads[k][1][0]
        sheet.box("Metal1", x - 0.155, source_y, x + 0.155, source_y + 0.8)
        sheet.cut(0, x, source_y + 0.65)
    m2("XSTAGE1.SN", source_y + 0.65, -1.5, 4.5)
    m3("XSTAGE1.SP", -3.0, 42.4, source_y)
    m3("XSTAGE1.SN", 3.0, 63.9, source_y + 0.65)
    link(sheet, heads["R1"][1], heads["R2"][1])
    head("XSTAGE1.RTAIL", heads["R1"][0], 68.0)
    head("XSTAGE1.RS", heads["R2"][0], 68.8)
    m4("XSTAGE1.RTAIL", 68.0, -31.0, 31.0)
    m4("XSTAGE1.RS", 68.8, -28.0, 28.0)
    m3("XSTAGE1.RTAIL", -31.0, 39.1, 79.8)
    m3("XSTAGE1.RTAIL", 31.0, 39.1, 68.0)
    for x in (-28.0, 28.0):
        m3("XSTAGE1.RS", x, 42.4, 68.8)

    # inputs
    m2("INP", 66.25, -27.58, -15.51)
    m2("INN", 66.25, 14.09, 27.58)
    m3("INN", 14.09, 66.25, 66.9)

    # CMFB tail, diodes, mirror and power-up detector
    for x in (-42.0, 42.0):
        m3("XCMFB.CTAIL", x, 39.1, 79.8)
    m2("XCMFB.CTAIL", 79.8, 42.0, 42.13)
    m4("XCMFB.CTAIL", 79.2, -42.0, 42.0)
    m4("XCMFB.VBC", 80.5, -50.0, 50.0)
    m3("CMO", -40.0, 46.4, 86.98)
    m2("CMO", 86.98, -40.0, -32.5)
    m3("CMO", -32.5, 86.08, 86.98)
    m3("XCMFB.DUMP", 40.0, 46.4, 88.73)
    m2("XCMFB.DUMP", 88.73, 11.74, 40.0)
    m3("XCMFB.DUMP", 0.0, 86.08, 88.73)
    m2("XCMFB.SAT", 89.5, 14.0, 30.13)
    for x, y in ((14.0, 86.08), (28.03, 79.8), (30.13, 87.23)):
        m3("XCMFB.SAT", x, y, 89.5)
    m3("XCMFB.REF", 27.2, 86.38, 87.8)
    m4("XCMFB.REF", 87.8, 27.2, 43.5)

    # sense node: clamps, charge device, CMFB pair gate
    for side in (-1, 1):
        m2("XCMFB.SENSE", 94.03, side * 14.51, side * 13.09)
        m3("XCMFB.SENSE", side * 13.09, 93.18, top + 2.2)
    m2("XCMFB.SENSE", 85.38, 30.13, 32.0)
    m3("XCMFB.SENSE", 32.0, 85.38, top + 2.2)
    m3("XCMFB.SENSE", -43.5, 52.75, top + 43.2)
    m3("XCMFB.SENSE", 43.5, top + 2.2, top + 43.2)
    m3("XCMFB.REF", 43.5, 52.75, top + 0.9)

    # outputs and bias of the second stage
    for net, side in (("OUTP", -1), ("OUTN", 1)):
        m3(net, side * 3.0, 92.18, top - 0.7)
        m4(net, top - 0.7, side * 3.0, side * 55.0)
        m3(net, side * 55.0, top - 0.7, top + 44.3)
    for x in (-20.0, 20.0):
        m3("VBP", x, 81.15, 119.65)

    # divider ends on the buses below the capacitors
    for side in (-1, 1):
        p, a, n, b = ("P", "A", "P", "A") if side < 0 else ("N", "B", "N", "B")
        head("OUTP" if side < 0 else "OUTN", ends["XCMFB.XRSEN" + p][0], top - 0.7)
        head("XCMFB.SENSE", (side * 38.35, ends["XCMFB.XRSEN" + p][1][1]), top + 2.2)
        head("VSS", ends["XCMFB.XRSEN" + a][1], top + 3.3)
        head("VOCM", ends["XCMFB.XRREF" + n][0], top + 0.1)
        head("XCMFB.REF", (side * 12.2, ends["XCMFB.XRREF" + n][1][1]), top + 0.9)
        m3("XCMFB.REF", side * 12.2, top + 0.9, top + 90.4)
        m3("VOCM", side * 62.0, top + 0.1, top + 60.3)
    head("VSS", (0.0, ends["XCMFB.XRREFA"][1][1]), top + 3.3)
    m3("VOCM", 26.0, 85.38, top + 0.1)
    m4("VOCM", top + 0.1, -62.0, 62.0)
    m4("XCMFB.REF", top + 0.9, -12.2, 43.5)
    m4("XCMFB.SENSE", top + 2.2, -43.5, 43.5)
    m4("VSS", top + 3.3, -64.5, 64.5)

    # capacitor plates
    m4("XCMFB.REF", top + 90.4, -40.7, 12.2)
    m4("VSS", top + 89.3, -64.5, 64.5)
    for side, column in ((-1, ("XCCP", "XCSENP", "XCREFP")), (1, ("XCCN", "XCSENN", "XCREFN"))):
        miller, sense, reference = (caps["XSTAGE2." + column[0]], caps["XCMFB." + column[1]], caps["XCMFB." + column[2]])
        out = "OUTP" if side < 0 else "OUTN"
        m4("XSTAGE2.Z" + out[-1], miller[0][1], miller[0][0], side * 40.0)
        m4(out, miller[1][1], miller[1][0], side * 55.0)
        m4(out, sense[0][1], sense[0][0], side * 55.0)
        m4("XCMFB.SENSE", sense[1][1], sense[1][0], side * 43.5)
        m4("XCMFB.REF", reference[1][1], reference[1][0], side * 12.2)
        m4("VOCM", reference[0][1], reference[0][0], side * 62.0)

    # port labels
    for net, layer, x, y in (("VSS", "Metal3", -64.5, 20.0), ("VDD", "Metal3", -63.0, 100.0), ("INP", "Metal2", -20.0, 66.25),
                             ("INN", "Metal2", 20.0, 66.25), ("OUTP", "Metal3", -3.0, 110.0), ("OUTN", "Metal3", 3.0, 110.0),
                             ("VOCM", "Metal4", 0.0, top + 0.1), ("VBP", "Metal3", -20.0, 100.0), ("CMO", "Metal3", -40.0, 70.0),
                             ("CMG", "Metal2", -7.0, 93.78), ("X1P", "Metal3", -10.77, 60.0), ("X1N", "Metal3", 10.77, 60.0)):
        sheet.label(net, layer, x, y)


def main():
    parser = argparse.ArgumentParser(description="Draw the HERD OTA core with the sizes of its SPICE files.")
    parser.add_argument("--circuits", default="circuits")
    parser.add_argument("--gds", default="build/layout/herd_ota.gds")
    args = parser.parse_args()
    print("layout: reading sizes from %s" % args.circuits)
    devices = read_devices(args.circuits)
    print("layout: %d kit devices in herd_ota" % len(devices))
    sheet, rows = build(devices)
    sheet.connect()

    # check that every device is drawn exactly once
    wrong = sorted(name for name, device in devices.items() if abs(device["drawn"] - 1) > 1e-6)
    if wrong:
        raise SystemExit("layout: devices of the netlist not drawn exactly once: %s" % ", ".join(wrong))
    box = sheet.top.dbbox()
    print("layout: %.1f um by %.1f um" % (box.width(), box.height()))
    os.makedirs(os.path.dirname(args.gds) or ".", exist_ok=True)
    sheet.layout.write(args.gds)
    print("layout: wrote %s" % args.gds)


if __name__ == "__main__":
    main()
