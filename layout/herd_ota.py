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
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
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

    ports = subckts["herd_ota"]["ports"]
    walk("herd_ota", {port: port for port in ports}, "")
    return devices, ports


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
        self.top.insert(db.CellInstArray(self.pcells[key].cell_index(), db.Trans(turn, flip, nm(x), nm(y))))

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
            placed = []
            for net, ax1, ay1, ax2, ay2, _ in lower:
                for other, bx1, by1, bx2, by2, _ in upper:
                    if net == other and ax1 <= bx2 and bx1 <= ax2 and ay1 <= by2 and by1 <= ay2:
                        x, y = max(ax1, bx1), max(ay1, by1)
                        # one via where two crossings of a net nearly coincide (V2.b)
                        if not any(abs(x - u) < 0.41 and abs(y - v) < 0.41 for u, v in placed):
                            self.cut(level, x, y)
                            placed.append((x, y))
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
        self.sheet.box("Metal1", x + 0.23, base - 0.5, x + 1.17, base + 1.2)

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
        """A Metal2 run of a net as (x1, x2, y), counted from the lowest, then from the left."""
        if net not in self.runs:
            raise SystemExit("layout: no track of %s in a row at y %.2f" % (net, self.y0))
        return sorted(self.runs[net], key=lambda run: (run[2], run[0]))[index]

    def cross(self, net, x):
        """Heights of the runs of a net that a riser at x crosses."""
        ys = [y for x1, x2, y in self.runs.get(net, []) if x1 - 0.01 <= x <= x2 + 0.01]
        if not ys:
            raise SystemExit("layout: a riser of %s at x %.2f misses its track in a row at y %.2f" % (net, x, self.y0))
        return ys


PAIRS = [("XSTAGE1.XMINP", "XSTAGE1.XMINN"), ("XSTAGE1.XMRINP", "XSTAGE1.XMRINN"),
         ("XSTAGE1.XMLOADP", "XSTAGE1.XMLOADN"), ("XSTAGE1.XMCASP", "XSTAGE1.XMCASN"),
         ("XSTAGE1.XMLOCLP", "XSTAGE1.XMLOCLN"), ("XSTAGE1.XMLOCUP", "XSTAGE1.XMLOCUN"),
         ("XSTAGE1.XMCMP", "XSTAGE1.XMCMN"), ("XSTAGE2.XMDRVP", "XSTAGE2.XMDRVN"),
         ("XSTAGE2.XMLOADP", "XSTAGE2.XMLOADN"), ("XCMFB.XMSEN", "XCMFB.XMREF"), ("XCMFB.XMSUP", "XCMFB.XMSUN"),
         ("XCMFB.XMSUA", "XCMFB.XMSUB")]
PARTNER = dict(PAIRS + [(b, a) for a, b in PAIRS])


def mirror(pieces):
    """A half row and its mirror image, with each device of a pair taking its partner's place."""
    def partner(name):
        if name == "tie":
            return name
        flip, dummy, device = re.fullmatch(r"(\^?)(~?)(.+)", name).groups()
        return ("" if flip else "^") + dummy + PARTNER.get(device, device)
    return pieces + [(partner(name), fingers) for name, fingers in reversed(pieces)]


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

    Right of the axis the tabs are mirrored. Returns the Via4 points of the top plate and the
    bottom plate, in that order.
    """
    device = sheet.device(name)
    device["drawn"] += 1
    size = device["w"]
    sheet.pcell("cmim", x, y, w="%gu" % size, l="%gu" % device["l"])
    edge = y if side < 0 else y + size
    outside = grid(edge + side * 2.3)

    # top plate through a TopMetal1 tab, a TopVia1 and a Metal5 island, 1.3 um clear of the plate (M5.f)
    flip = x > 0
    tab = grid(x + size - 1.3 if flip else x + 1.3)
    sheet.box("TopMetal1", tab - 0.82, outside, tab + 0.82, edge - side * 1.5)
    sheet.box("TopVia1", tab - 0.21, outside - 0.21, tab + 0.21, outside + 0.21)
    sheet.box("TopMetal1", tab - 0.82, outside - 0.82, tab + 0.82, outside + 0.82)
    sheet.box("Metal5", tab - 0.31, outside - 0.31, tab + 0.31, outside + 0.31)

    # bottom plate through a Metal5 tab, its via 1.1 um nearer than the island
    plate, near = grid(x + 1.0 if flip else x + size - 1.0), grid(edge + side * 1.2)
    sheet.box("Metal5", plate - 0.31, edge - side * 0.6, plate + 0.31, near + side * 0.31)
    for point in ((tab, outside), (plate, near)):
        sheet.cut(3, *point)
    return (tab, outside), (plate, near)


# Floorplan

def build(devices):
    """Place every group and return the sheet and the rows, named for the routing."""
    sheet = Sheet(devices)
    rows = {}

    # stage-1 loads: seven rows of lower devices under one row of upper devices, the bias composites outside,
    # one finger of the local share at the inner end of the first six rows
    y = 0.0
    bias = ["XSTAGE1.XMVBNL"] * 4 + ["XCMFB.XMCBNL"] * 2
    lower = [[("~XSTAGE1.XMLOADP", 1), (name, 2), ("XSTAGE1.XMLOADP", 3), ("^XSTAGE1.XMLOCLP", 1)] for name in bias]
    lower.append([("XSTAGE1.XMLOADP", 7)])
    tracks = {"XSTAGE1.lp": 1.0, "XSTAGE1.ln": 1.0, "XSTAGE1.llp": 1.0, "XSTAGE1.lln": 1.0, "XSTAGE1.vbnl": 1.0,
              "XCMFB.vbcl": 1.0, "XSTAGE1.vbll": 1.0}
    for k, half in enumerate(lower):
        rows["lower%d" % k] = Row(sheet, "nmos", y, "VSS", [(0.0, mirror(half))], tracks=tracks,
                                  gates={"VBN": 0, "XSTAGE1.VBL": 0}, rail=(-64.5, 64.5))
        y = rows["lower%d" % k].top + 0.95

    # upper devices: VBL, VBN and VBC composites outside, the main and local shares toward the axis
    rows["upper"] = Row(sheet, "nmos", y, "VSS", [(0.0, mirror([("XSTAGE1.XMVBLU", 3), ("XSTAGE1.XMVBNU", 8),
                                                                  ("XCMFB.XMCBNU", 4), ("^XSTAGE1.XMCASP", 25),
                                                                  ("XSTAGE1.XMLOCUP", 6)]))],
                        tracks=dict(tracks, **{"X1P": 14.0, "X1N": 14.0, "VBN": 14.0, "VBC": 14.0,
                                               "XSTAGE1.VBL": 14.0}),
                        gates={"VBN": 0, "XSTAGE1.VBL": 0}, rail=(-69.2, 69.2))
    y = rows["upper"].top + 0.95

    # local loop: lower devices of the VBL diode outside, sense, error and steal devices on the axis
    rows["local"] = Row(sheet, "nmos", y, "VSS", [
        (-56.5, [("^XSTAGE1.XMVBLL", 3)]),
        (0.0, [("XSTAGE1.XMXERR", 1), ("XSTAGE1.XMXSEN", 1), ("XSTAGE1.XMXSTL", 1)]),
        (56.5, [("XSTAGE1.XMVBLL", 3)])],
        tracks={"XSTAGE1.vbll": 1.0, "XSTAGE1.CMERR": 0.3, "XSTAGE1.VBL": 0.3},
        gates={"XSTAGE1.VBL": 0, "XSTAGE1.X1CM": 0, "XSTAGE1.CMERR": 0}, rail=(-69.2, 69.2))

    # X1 strings in quarter segments, X1P and X1N at the outer ends, X1CM where they meet on the axis
    y = rows["local"].top + 3.0
    ends = {}
    for side, name in ((-1, "XSTAGE1.XRX1P"), (1, "XSTAGE1.XRX1N")):
        points = []
        for j in range(32):
            centre = side * (50.53 - 1.6 * j)
            points.append(resistor(sheet, name + str(j // 4 + 1), centre - 0.25, y, parts=4))
        for j in range(31):
            link(sheet, points[j][1 - j % 2], points[j + 1][1 - j % 2])
        ends[name] = (points[0][0], points[-1][0])
    y = ends["XSTAGE1.XRX1P"][0][1] + 26.0

    # X1 bypass capacitors over the inner ends of the strings, their X1CM plates at the axis
    size, bottom = sheet.device("XSTAGE1.XCX1P")["w"], rows["local"].top + 4.5
    caps = {"XSTAGE1.XCX1P": capacitor(sheet, "XSTAGE1.XCX1P", -1.2 - size, bottom),
            "XSTAGE1.XCX1N": capacitor(sheet, "XSTAGE1.XCX1N", 1.2, bottom)}

    # input pair in common centroid with dummies and well ties, replica and CMFB pairs in their own wells
    half = [("XSTAGE1.XMIN" + side, 2) for side in "PNNP"]
    pair = [("tie", 0), ("~XSTAGE1.XMINP", 1)] + half + [("tie", 0)] + mirror(half)[4:] + [("~XSTAGE1.XMINN", 1), ("tie", 0)]
    rows["pair"] = Row(sheet, "pmos", y, "XSTAGE1.TAIL", [(0.0, pair)],
                       tracks={"XSTAGE1.SP": 2.0, "X1P": 9.0, "X1N": 16.5, "XSTAGE1.SN": 23.5}, gates={"INP": 0, "INN": 1})
    for side, x in (("P", -29.0), ("N", 29.0)):
        rows["replica" + side] = Row(sheet, "pmos", y, "XSTAGE1.RTAIL", [(x, [("tie", 0), ("XSTAGE1.XMRIN" + side, 2), ("tie", 0)])],
                                     tracks={"XSTAGE1.RS": 2.0, "VBN": 16.5}, gates={"IN" + side: 0})
    for name, x in (("XCMFB.XMSEN", -41.0), ("XCMFB.XMREF", 41.0)):
        rows[name] = Row(sheet, "pmos", y, "XCMFB.CTAIL", [(x, [(name, 4)])],
                         tracks={"CMO": 6.0, "XCMFB.DUMP": 6.0}, gates={"XCMFB.SENSE": 0, "XCMFB.REF": 0})

    # degeneration halves interdigitated, replica string beside them
    y = rows["pair"].top + 4.1
    heads = {}
    for k, side in enumerate("PNPN"):
        heads["RDEG%d" % k] = resistor(sheet, "XSTAGE1.XRDEG" + side, -5.0 + 3.0 * k, y, share=2)
    heads["RR1"] = resistor(sheet, "XSTAGE1.XRRDEG1", -14.0, y)
    heads["RR2"] = resistor(sheet, "XSTAGE1.XRRDEG2", -10.0, y)

    # PMOS current sources in one well, the tail split over two rows around the replica tail
    y = heads["RDEG0"][1][1] + 1.57
    rows["sources"] = Row(sheet, "pmos", y, "VDD", [
        (0.0, mirror([("XCMFB.XMCBP", 2), ("XCMFB.XMTAIL", 6), ("XSTAGE1.XMRTAIL", 4), ("XSTAGE1.XMTAIL", 8)])),
        (55.0, [("XCMFB.XMDSRC", 1)])],
        tracks={"XSTAGE1.TAIL": 1.0, "XSTAGE1.RTAIL": 1.0, "XCMFB.CTAIL": 1.0, "VBC": 1.0, "XCMFB.SAT": 1.0},
        gates={"VBP": 0, "VBC": 0}, rail=(-63.0, 63.0))
    rows["tail"] = Row(sheet, "pmos", rows["sources"].top + 1.2, "VDD", [(0.0, mirror([("XSTAGE1.XMTAIL", 8)]))],
                       tracks={"XSTAGE1.TAIL": 1.0}, gates={"VBP": 0}, rail=(-50.0, 63.0))

    # reference and feed of the local loop beside the sources in their well, the feed next to the VBC diode
    rows["feed"] = Row(sheet, "pmos", rows["sources"].y0, "VDD", [(-55.5, [("XSTAGE1.XMXREF", 1), ("XSTAGE1.XMXFEED", 1)])],
                       tracks={"XSTAGE1.VBL": 1.0, "XSTAGE1.CMERR": 1.0}, gates={"VBP": 0, "VBC": 0}, rail=(-63.0, -53.38))
    sheet.box("NWell", rows["feed"].left - 0.31, rows["sources"].y0 - 0.24, rows["sources"].right + 0.31, rows["tail"].top + 0.31)

    # CMFB diodes, mirror, power-up detector and start-up clamps
    rows["cmfb"] = Row(sheet, "nmos", rows["tail"].top + 2.7, "VSS", [
        (-10.0, [("XCMFB.XMCMO", 1), ("XCMFB.XMCX", 6), ("XCMFB.XMDUMP", 7), ("XCMFB.XMDET", 5)]),
        (30.0, [("XCMFB.XMSUA", 1), ("XCMFB.XMSUB", 1), ("XCMFB.XMCHG", 1)])],
        tracks={"CMO": 1.2, "XCMFB.DUMP": 1.2, "XCMFB.SAT": 1.2, "XCMFB.REF": 1.5, "VOCM": 0.5, "VDD": 1.5, "XCMFB.SENSE": 0.5},
        gates={"CMO": 0, "XCMFB.DUMP": 0, "XCMFB.REF": 0, "XCMFB.SAT": 0}, rail=(-64.5, 64.5))

    # stage-2 drivers with the CMFB shares and the start-up clamps of the outputs, nulling resistors beside them
    drivers = rows["drivers"] = Row(sheet, "nmos", rows["cmfb"].top + 1.92, "VSS", [
        (0.0, mirror([("XCMFB.XMSUP", 1), ("XSTAGE1.XMCMP", 2), ("~XSTAGE2.XMDRVP", 1), ("XSTAGE2.XMDRVP", 4)]))],
        tracks={"OUTP": 0.5, "OUTN": 0.5, "X1P": 1.3, "X1N": 1.3, "XCMFB.SENSE": 1.5},
        gates={"X1P": 0, "X1N": 0, "CMG": 0, "XCMFB.SENSE": 0}, rail=(-64.5, 64.5))
    heads["ZP"] = resistor(sheet, "XSTAGE2.XRZP", drivers.left - 1.84, drivers.y0 + 5.0, turn=1)
    heads["ZN"] = resistor(sheet, "XSTAGE2.XRZN", drivers.right + 1.84, drivers.y0 + 7.0, turn=3)

    # stage-2 loads in one well, a VDD track between each drain track and the VBP gate line
    y = drivers.top + 2.57
    for k in range(4):
        rows["loads%d" % k] = Row(sheet, "pmos", y, "VDD", [(0.0, mirror([("XSTAGE2.XMLOADP", 20)]))],
                                  tracks={"OUTP": 0.6, "OUTN": 0.6, "VDD": 1.4}, gates={"VBP": 0},
                                  rail=(-63.0, 63.0), shield=True)
        y = rows["loads%d" % k].top + 1.2
    sheet.box("NWell", rows["loads0"].left - 0.31, rows["loads0"].y0 - 0.24, rows["loads0"].right + 0.31, rows["loads3"].y0)

    # sense and reference dividers, each device in two segments, the P and A arms left of the axis
    top = rows["loads3"].top + 2.2
    arms = [("XRSENP", "XRSENN"), ("XRSENA", "XRSENB"), ("XRREFP", "XRREFN"), ("XRREFA", "XRREFB")]
    for side in (-1, 1):
        for k, names in enumerate(arms):
            name = "XCMFB." + names[side > 0]
            points = []
            for j in range(8):
                centre = side * (50.35 - 1.6 * (8 * k + j))
                points.append(resistor(sheet, name + str(j // 2 + 1), centre - 0.25, top + 2.0, parts=2))
            for j in range(7):
                link(sheet, points[j][1 - j % 2], points[j + 1][1 - j % 2])
            ends[name] = (points[0][0], points[-1][0])

    # join the arms at SENSE, REF and VSS
    for first, second, end in (("XRSENP", "XRSENA", 0), ("XRREFP", "XRREFA", 0), ("XRSENN", "XRSENB", 0),
                               ("XRREFN", "XRREFB", 0), ("XRREFA", "XRREFB", 1)):
        link(sheet, ends["XCMFB." + first][1], ends["XCMFB." + second][end])

    # MIM capacitors over the dividers and in the side columns, each pair mirrored about the axis
    for left, right, inner, y, side in (("XCMFB.XCSENA", "XCMFB.XCSENB", 1.2, 4.5, -1),
                                        ("XCMFB.XCREFA", "XCMFB.XCREFB", 1.2, 47.3, 1),
                                        ("XSTAGE2.XCCP", "XSTAGE2.XCCN", 44.0, 3.1, 1),
                                        ("XCMFB.XCSENP", "XCMFB.XCSENN", 55.0, 33.2, 1),
                                        ("XCMFB.XCREFP", "XCMFB.XCREFN", 55.0, 49.2, 1)):
        caps[left] = capacitor(sheet, left, -inner - sheet.device(left)["w"], top + y, side)
        caps[right] = capacitor(sheet, right, inner, top + y, side)
    return sheet, rows, heads, ends, caps, top


def link(sheet, a, b):
    """A Metal1 strap between two resistor heads."""
    sheet.box("Metal1", min(a[0], b[0]) - 0.23, a[1] - 0.13, max(a[0], b[0]) + 0.23, a[1] + 0.13)


# Routing

def route(sheet, rows, heads, ends, caps, top):
    """Wire every net on the tracks written out below and return the port labels."""
    def m2(net, y, x1, x2):
        sheet.wire("Metal2", net, x1, y, x2, y)

    def m3(net, x, y1, y2, width=WIRE):
        sheet.wire("Metal3", net, x, y1, x, y2, width)

    def m4(net, y, x1, x2, width=WIRE):
        sheet.wire("Metal4", net, x1, y, x2, y, width)

    def riser(net, x, *places):
        """A Metal3 riser at x through the tracks of net in the named rows, and through given heights."""
        ys = []
        for place in places:
            ys += [place] if isinstance(place, float) else rows[place].cross(net, x)
        m3(net, x, min(ys), max(ys))

    def head(net, point, to=None):
        """A via from a resistor head to Metal2, and a Metal3 drop to a Metal4 line at height to."""
        sheet.cut(0, *point)
        m2(net, point[1], point[0], point[0])
        if to is not None:
            m3(net, point[0], point[1], to)

    lower = ["lower%d" % k for k in range(7)]
    sources, cmfb, drivers = rows["sources"], rows["cmfb"], rows["drivers"]
    last = rows["loads3"]
    loads = ["loads%d" % k for k in range(4)]

    # supplies: VSS risers at the edges, VDD risers inside them, the charge device's drain
    for x in (-64.5, 64.5):
        m3("VSS", x, rows["lower0"].rail, top + 89.3, 1.0)
    for x in (-63.0, 63.0):
        m3("VDD", x, sources.rail, last.rail)
    vdd = cmfb.at("VDD")
    m2("VDD", vdd[2], vdd[1], 63.0)

    # stage-1 loads: VBN to every gate and the replica's drains, lp and ln up to the upper devices
    for side, internal in ((-1, "XSTAGE1.lp"), (1, "XSTAGE1.ln")):
        riser("VBN", side * 29.0, "lower0", "replica" + ("P" if side < 0 else "N"))
        riser("VBN", side * 57.5, "upper")
        riser(internal, side * 17.0, "lower0", "upper")

    # bias composites: their inner nodes jogged out to risers and joined across the axis in Metal4
    for net, x, names in (("XSTAGE1.vbnl", 55.0, lower[:4]), ("XCMFB.vbcl", 48.2, lower[4:6])):
        for side in (-1, 1):
            for name in names:
                x1, x2, y = rows[name].at(net, 0 if side < 0 else 1)
                m2(net, y, x1, side * x)
            riser(net, side * x, float(rows[names[0]].at(net)[2]), "upper")
        m4(net, rows[names[-1]].y0 + 0.5, -x, x)

    # VBC from the CMFB tail mirror to its diode, the CMFB tail and the power-up source
    for side in (-1, 1):
        riser("VBC", side * 48.2, "upper", "sources")
        diode = sources.at("VBC", 0 if side < 0 else 1)
        riser("VBC", diode[0], "sources")

    # local shares: llp and lln up to the upper devices, VBL through every gate of the shares
    local, upper = rows["local"], rows["upper"]
    for side, internal in ((-1, "XSTAGE1.llp"), (1, "XSTAGE1.lln")):
        riser(internal, side * 8.83, "lower0", "upper")
    riser("XSTAGE1.VBL", 0.0, "lower0", "upper")

    # VBL diode halves joined across the axis in Metal4, the feed drain dropped onto its gate line
    for side in (-1, 1):
        riser("XSTAGE1.vbll", side * 68.0, "upper", "local")
        gate = local.at("XSTAGE1.VBL", 1 if side < 0 else 2)
        m2("XSTAGE1.VBL", gate[2], side * 66.8, gate[0] if side < 0 else gate[1])
        riser("XSTAGE1.VBL", side * 66.8, "upper", float(gate[2]))
    m4("XSTAGE1.vbll", upper.top + 0.5, -68.0, 68.0)
    m4("XSTAGE1.VBL", upper.top + 1.8, -66.8, 66.8)
    feed = rows["feed"].at("XSTAGE1.VBL")
    riser("XSTAGE1.VBL", feed[0], "feed", "local")

    # error diode, steal device and sense gate on the axis
    error = local.at("XSTAGE1.CMERR", 0)
    diode, steal = local.at("XSTAGE1.CMERR", 2), local.at("XSTAGE1.CMERR", 1)
    m2("XSTAGE1.CMERR", error[2], diode[0], steal[0])
    m3("XSTAGE1.CMERR", diode[0], error[2], upper.top + 5.8)
    m3("XSTAGE1.CMERR", steal[0], error[2], steal[2])
    drain = local.at("XSTAGE1.VBL", 0)
    riser("XSTAGE1.VBL", drain[0], "upper", float(drain[2]))

    # reference drain down the left edge to the error diode
    reference = rows["feed"].at("XSTAGE1.CMERR")
    m3("XSTAGE1.CMERR", reference[0], reference[2], upper.top + 5.8)
    m4("XSTAGE1.CMERR", upper.top + 5.8, reference[0], diode[0])

    # X1 strings: outer ends to the X1 drain tracks, the inner ends joined on the axis to the sense gate
    for side, net, name in ((-1, "X1P", "XSTAGE1.XRX1P"), (1, "X1N", "XSTAGE1.XRX1N")):
        outer = ends[name][0]
        drain = upper.at(net)
        head(net, outer)
        m2(net, outer[1], outer[0], drain[0] if side < 0 else drain[1])
        m3(net, drain[0] if side < 0 else drain[1], drain[2], outer[1])
    inner = ends["XSTAGE1.XRX1P"][1], ends["XSTAGE1.XRX1N"][1]
    link(sheet, *inner)
    sense = local.at("XSTAGE1.X1CM")
    head("XSTAGE1.X1CM", (sense[0], inner[0][1]))

    # bypass capacitors: top plates to the X1 risers, X1CM plates joined on the axis to the sense gate
    left, right = caps["XSTAGE1.XCX1P"], caps["XSTAGE1.XCX1N"]
    m3("XSTAGE1.X1CM", sense[0], sense[2], left[1][1])
    m4("XSTAGE1.X1CM", left[1][1], left[1][0], right[1][0])
    for net, plates in (("X1P", left), ("X1N", right)):
        m4(net, plates[0][1], plates[0][0], drivers.at(net, 0)[0])

    # reference gate to the sources' VBP line, feed gate to the VBC diode's gate line
    refgate, line = rows["feed"].at("VBP"), sources.at("VBP")
    m2("VBP", line[2], refgate[0], line[0])
    m3("VBP", refgate[0], line[2], refgate[2])
    feedgate, diode = rows["feed"].at("VBC"), sources.at("VBC", 2)
    m2("VBC", feedgate[2], feedgate[0], diode[0])
    m3("VBC", diode[0], diode[2], feedgate[2])

    # first-stage outputs from the loads through the pair to the drivers, shares and nulling resistors
    for side, net, name in ((-1, "X1P", "ZP"), (1, "X1N", "ZN")):
        x, gate = drivers.at(net, 0)[0], drivers.at(net, 1)
        riser(net, x, "upper", "pair", "drivers", float(gate[2]))
        m2(net, gate[2], x, gate[0] if side < 0 else gate[1])
        first, second = heads[name]
        head(net, first)
        m2(net, first[1], first[0], x)
        head("XSTAGE2." + name, second)
        m2("XSTAGE2." + name, second[1], second[0], side * 40.0)
        m3("XSTAGE2." + name, side * 40.0, second[1], caps["XSTAGE2.XCC" + name[-1]][0][1])

    # tail, degeneration and replica string
    riser("XSTAGE1.TAIL", 0.0, float(rows["pair"].rail), "tail")
    bottom, upper = heads["RDEG0"][0][1], heads["RDEG0"][1][1]
    for k in range(4):
        head("XSTAGE1.TAIL", heads["RDEG%d" % k][0])
    m2("XSTAGE1.TAIL", bottom, heads["RDEG0"][0][0], heads["RDEG3"][0][0])
    for k in (0, 2):
        head("XSTAGE1.SP", heads["RDEG%d" % k][1])
    m2("XSTAGE1.SP", upper, heads["RDEG0"][1][0], heads["RDEG2"][1][0])
    for k in (1, 3):
        x = heads["RDEG%d" % k][1][0]
        sheet.box("Metal1", x - 0.155, upper, x + 0.155, upper + 0.8)
        sheet.cut(0, x, upper + 0.65)
    m2("XSTAGE1.SN", upper + 0.65, heads["RDEG1"][1][0], heads["RDEG3"][1][0])
    riser("XSTAGE1.SP", -3.0, "pair", float(upper))
    riser("XSTAGE1.SN", 3.0, "pair", float(upper + 0.65))
    link(sheet, heads["RR1"][1], heads["RR2"][1])
    head("XSTAGE1.RTAIL", heads["RR1"][0], bottom - 1.72)
    head("XSTAGE1.RS", heads["RR2"][0], bottom - 0.92)
    m4("XSTAGE1.RTAIL", bottom - 1.72, -26.0, 26.0)
    m4("XSTAGE1.RS", bottom - 0.92, -28.0, 28.0)
    for side in (-1, 1):
        replica = "replica" + ("P" if side < 0 else "N")
        riser("XSTAGE1.RTAIL", side * 26.0, float(rows[replica].rail), "sources")
        riser("XSTAGE1.RS", side * 28.0, replica, float(bottom - 0.92))

    # inputs to the replica's gates
    inp, inn = rows["pair"].at("INP"), rows["pair"].at("INN")
    m2("INP", inp[2], rows["replicaP"].at("INP")[1], inp[0])
    m2("INN", inp[2], inn[1], rows["replicaN"].at("INN")[0])
    m3("INN", inn[1], inp[2], inn[2])

    # CMFB tail, diodes, mirror and power-up detector
    for side, name in ((-1, "XCMFB.XMSEN"), (1, "XCMFB.XMREF")):
        riser("XCMFB.CTAIL", side * 42.0, float(rows[name].rail), float(sources.at("XCMFB.CTAIL", 0)[2]))
    m4("XCMFB.CTAIL", sources.y0 + 2.2, -42.0, 42.0)
    drain, gate = cmfb.at("CMO", 0), cmfb.at("CMO", 1)
    riser("CMO", -40.0, "XCMFB.XMSEN", float(gate[2]))
    m2("CMO", gate[2], -40.0, drain[0] + 0.28)
    m3("CMO", drain[0] + 0.28, drain[2], gate[2])
    drain, gate = cmfb.at("XCMFB.DUMP", 0), cmfb.at("XCMFB.DUMP", 1)
    riser("XCMFB.DUMP", 40.0, "XCMFB.XMREF", float(gate[2]))
    m2("XCMFB.DUMP", gate[2], gate[1], 40.0)
    m3("XCMFB.DUMP", drain[1] - 1.0, drain[2], gate[2])
    detector, charge, source = cmfb.at("XCMFB.SAT", 0), cmfb.at("XCMFB.SAT", 1), sources.at("XCMFB.SAT")
    sat = cmfb.top + 1.12
    m2("XCMFB.SAT", sat, detector[1] - 0.2, source[0])
    for x, y in ((detector[1] - 0.2, detector[2]), (source[0], source[2]), (charge[0], charge[2])):
        m3("XCMFB.SAT", x, y, sat)
    drain, gate = cmfb.at("XCMFB.REF", 0), cmfb.at("XCMFB.REF", 1)
    x = (drain[0] + gate[1]) / 2
    m3("XCMFB.REF", x, drain[2], cmfb.top - 0.58)
    m4("XCMFB.REF", cmfb.top - 0.58, x, 43.5)

    # sense node: clamps, charge device, CMFB pair gate
    for side in (-1, 1):
        drain, gate = drivers.at("XCMFB.SENSE", 0 if side < 0 else 1), drivers.at("XCMFB.SENSE", 2 if side < 0 else 3)
        m2("XCMFB.SENSE", gate[2], gate[0], drain[0])
        m3("XCMFB.SENSE", drain[0], drain[2], top + 2.2)
    charge = cmfb.at("XCMFB.SENSE")
    m2("XCMFB.SENSE", charge[2], charge[0], charge[0] + 1.87)
    m3("XCMFB.SENSE", charge[0] + 1.87, charge[2], top + 2.2)
    riser("XCMFB.SENSE", -43.5, "XCMFB.XMSEN", caps["XCMFB.XCSENP"][1][1])
    m3("XCMFB.SENSE", 43.5, top + 2.2, caps["XCMFB.XCSENP"][1][1])
    riser("XCMFB.REF", 43.5, "XCMFB.XMREF", top + 0.9)

    # outputs and bias of the second stage
    for net, side in (("OUTP", -1), ("OUTN", 1)):
        riser(net, side * 3.0, "drivers", *loads, top - 0.7)
        m4(net, top - 0.7, side * 3.0, side * 55.0)
        m3(net, side * 55.0, top - 0.7, caps["XCMFB.XCSENP"][0][1])
    for x in (-20.0, 20.0):
        riser("VBP", x, "sources", "tail", *loads)

    # divider ends on the buses below the capacitors
    for side in (-1, 1):
        p, a = ("P", "A") if side < 0 else ("N", "B")
        head("OUTP" if side < 0 else "OUTN", ends["XCMFB.XRSEN" + p][0], top - 0.7)
        head("XCMFB.SENSE", (side * 38.35, ends["XCMFB.XRSEN" + p][1][1]), top + 2.2)
        head("VSS", ends["XCMFB.XRSEN" + a][1], top + 3.3)
        head("VOCM", ends["XCMFB.XRREF" + p][0], top + 0.1)
        head("XCMFB.REF", (side * 12.2, ends["XCMFB.XRREF" + p][1][1]), top + 0.9)
        m3("XCMFB.REF", side * 12.2, top + 0.9, top + 90.4)
        m3("VOCM", side * 62.0, top + 0.1, caps["XCMFB.XCREFP"][0][1])
    head("VSS", (0.0, ends["XCMFB.XRREFA"][1][1]), top + 3.3)
    vocm = cmfb.at("VOCM")
    m3("VOCM", vocm[0] + 0.5, vocm[2], top + 0.1)
    m4("VOCM", top + 0.1, -62.0, 62.0)
    m4("XCMFB.REF", top + 0.9, -12.2, 43.5)
    m4("XCMFB.SENSE", top + 2.2, -43.5, 43.5)
    m4("VSS", top + 3.3, -64.5, 64.5)

    # capacitor plates
    m4("XCMFB.REF", top + 90.4, -40.7, 40.7)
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

    # port labels on the risers and lines above
    middle = (rows["pair"].top + rows["pair"].y) / 2
    return [("VSS", "Metal3", -64.5, 20.0), ("VDD", "Metal3", -63.0, sources.rail), ("INP", "Metal2", inp[0] - 3.0, inp[2]),
            ("INN", "Metal2", inn[1] + 3.0, inp[2]), ("OUTP", "Metal3", -3.0, last.y), ("OUTN", "Metal3", 3.0, last.y),
            ("VOCM", "Metal4", 0.0, top + 0.1), ("VBP", "Metal3", -20.0, last.y), ("CMO", "Metal3", -40.0, middle),
            ("CMG", "Metal2", -7.0, drivers.at("CMG")[2]), ("X1P", "Metal3", drivers.at("X1P")[0], middle),
            ("X1N", "Metal3", drivers.at("X1N")[0], middle)]


def main():
    parser = argparse.ArgumentParser(description="Draw the HERD OTA core with the sizes of its SPICE files.")
    parser.add_argument("--circuits", default="circuits")
    parser.add_argument("--gds", default="build/layout/herd_ota.gds")
    args = parser.parse_args()
    print("layout: reading sizes from %s" % args.circuits)
    devices, ports = read_devices(args.circuits)
    print("layout: %d kit devices in herd_ota" % len(devices))
    sheet, rows, heads, ends, caps, top = build(devices)
    labels = route(sheet, rows, heads, ends, caps, top)
    sheet.connect()

    # check that every device is drawn exactly once and every port is labelled
    wrong = sorted(name for name, device in devices.items() if abs(device["drawn"] - 1) > 1e-6)
    if wrong:
        raise SystemExit("layout: devices of the netlist not drawn exactly once: %s" % ", ".join(wrong))
    if sorted(label[0] for label in labels) != sorted(ports):
        raise SystemExit("layout: labels %s differ from the ports %s" % (sorted(label[0] for label in labels), sorted(ports)))
    for label in labels:
        sheet.label(*label)

    box = sheet.top.dbbox()
    print("layout: %.1f um by %.1f um" % (box.width(), box.height()))
    os.makedirs(os.path.dirname(args.gds) or ".", exist_ok=True)
    sheet.layout.write(args.gds)
    print("layout: wrote %s" % args.gds)


if __name__ == "__main__":
    main()
