#!/usr/bin/env python3
"""gm/Id sizing table of HERD"""

import argparse
import csv
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

MIN_LENGTH_UM = 0.13
SWEEP_WIDTH_UM = 10.0
DRAIN_VOLTS = (0.60, 0.65)
WIDTH_TOLERANCE = 0.25


class SweepError(Exception):
    pass


@dataclass(frozen=True)
class BlockIntent:
    role: str
    gm_id: float | None
    length_multiple: float
    rationale: str


# Functional-block defaults
BLOCK_INTENTS = {
    "input_stage": BlockIntent("signal", None, 4.0, "differential voltage to current, gm solved from Gm1"),
    "gain_stage": BlockIntent("signal", None, 4.0, "second-stage driver, gm solved from the output pole"),
    "active_load": BlockIntent("current_source", 10.0, 4.0, "first-stage load, high rout and headroom"),
    "stage_load": BlockIntent("current_source", 10.0, 4.0, "second-stage load, high rout"),
    "tail_current": BlockIntent("current_source", 10.0, 4.0, "tail source, saturation headroom"),
    "bias_generator": BlockIntent("current_source", 10.0, 4.0, "reference mirror matched to its copies"),
    "cmfb": BlockIntent("current_source", 10.0, 4.0, "common-mode regulation"),
    "trim_dac": BlockIntent("current_source", 10.0, 4.0, "trim current that follows the tail"),
    "comparator": BlockIntent("signal", None, 1.0, "latch speed, offset divided by the open-loop gain"),
    "switch": BlockIntent("switch", None, 1.0, "on-resistance, not a gm/Id device"),
    "logic": BlockIntent("switch", None, 1.0, "digital buffer, not a gm/Id device"),
    "passive": BlockIntent("passive", None, 1.0, "kit resistor or capacitor, drawn W and L"),
}


@dataclass
class Curve:
    kind: str
    length_um: float
    vgs: np.ndarray
    drain_current: np.ndarray
    gm_id: np.ndarray
    gm_gds: np.ndarray

    def at_gm_id(self, target):
        """Current density (A/um), Vgs and gm/gds where the device runs at target gm/Id."""
        # use the falling side only, above the weak-inversion plateau
        peak = int(np.argmax(self.gm_id))
        gm_id = self.gm_id[peak:]
        if not gm_id.min() <= target <= gm_id.max():
            raise SweepError(
                f"gm/Id {target} /V is outside the {self.kind} sweep at L = {self.length_um} um "
                f"({gm_id.min():.1f} to {gm_id.max():.1f} /V)")
        order = np.argsort(gm_id)
        pick = lambda values: float(np.interp(target, gm_id[order], values[peak:][order]))
        return pick(self.drain_current) / SWEEP_WIDTH_UM, pick(self.vgs), pick(self.gm_gds)


def load_sweep(path):
    """Read a wrdata file with a header and columns v-sweep, vgs, id."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"missing sweep {path}: run 'make sweeps' first")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if header[1:3] != ["vgs", "id"]:
        raise SweepError(f"{path}: header {header} is not 'v-sweep vgs id'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            fields = [float(text) for text in line.split()]
        except ValueError:
            raise SweepError(f"{path}:{number}: unreadable line {line.strip()!r}") from None
        if len(fields) != 3:
            raise SweepError(f"{path}:{number}: expected 3 columns, found {len(fields)}")
        rows.append(fields)
    if len(rows) < 20:
        raise SweepError(f"{path}: only {len(rows)} points")
    data = np.array(rows)
    vgs, drain_current = data[:, 1], data[:, 2]
    if np.any(np.diff(vgs) <= 0):
        raise SweepError(f"{path}: gate voltage is not rising")
    if not np.all(np.isfinite(drain_current)) or drain_current[-1] <= 0:
        raise SweepError(f"{path}: drain current is not a positive finite sweep")
    return vgs, drain_current


def gm_over_id(vgs, drain_current):
    """gm/Id of a swept device, by central differences."""
    gm = np.gradient(drain_current, vgs)
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = np.where(drain_current > 0, gm / drain_current, 0.0)
    return ratio


def load_curve(folder, kind, length_um):
    tag = f"{length_um:g}u"
    vgs, current = load_sweep(Path(folder) / f"{kind}_vds600_L{tag}")
    vgs_b, current_b = load_sweep(Path(folder) / f"{kind}_vds650_L{tag}")
    if len(vgs_b) != len(vgs) or np.max(np.abs(vgs_b - vgs)) > 1e-9:
        raise SweepError(f"{kind} sweeps at L = {tag} have different gate points")
    gm = np.gradient(current, vgs)
    gds = (current_b - current) / (DRAIN_VOLTS[1] - DRAIN_VOLTS[0])
    with np.errstate(divide="ignore", invalid="ignore"):
        intrinsic = np.where(gds > 0, gm / gds, 0.0)
    return Curve(kind, length_um, vgs, current, gm_over_id(vgs, current), intrinsic)


@dataclass
class Device:
    subckt: str
    instance: str
    kind: str
    block: str
    role: str
    current_ua: float
    gm_id: float | None
    gm_us: float | None
    length_um: float
    fingers: int
    drawn_width_um: float
    rationale: str
    override: str


def read_devices(path):
    devices = []
    with open(path, newline="") as handle:
        for row in csv.DictReader(line for line in handle if not line.startswith("#")):
            if row["block"] not in BLOCK_INTENTS:
                raise SweepError(f"{path}: unknown block {row['block']!r} for {row['instance']}")
            number = lambda key: float(row[key]) if row[key].strip() else None
            devices.append(Device(
                subckt=row["subckt"], instance=row["instance"], kind=row["type"], block=row["block"],
                role=row["role"], current_ua=number("id_ua"), gm_id=number("gm_id"), gm_us=number("gm_us"),
                length_um=float(row["l_um"]), fingers=int(row["ng"]), drawn_width_um=float(row["w_um"]),
                rationale=row["rationale"], override=row["override"].strip()))
    return devices


def resolve(device, curves):
    """Target gm/Id, computed width, Vgs and gm/gds of one device."""
    intent = BLOCK_INTENTS[device.block]
    if intent.role in ("switch", "passive") or device.current_ua is None:
        return None
    if device.gm_us is not None:
        target = device.gm_us / device.current_ua
    elif device.gm_id is not None:
        target = device.gm_id
    else:
        target = intent.gm_id
    if target is None:
        raise SweepError(f"{device.instance}: a signal device needs gm_us or gm_id")
    curve = curves.get((device.kind, device.length_um))
    if curve is None:
        raise SweepError(f"no {device.kind} sweep at L = {device.length_um} um for {device.instance}")
    density, vgs, intrinsic = curve.at_gm_id(target)
    width = device.current_ua * 1e-6 / density
    return target, width, vgs, intrinsic


def write_table(devices, curves, out):
    lines = [
        "..",
        "   Generated by sizing/gmid.py from sizing/devices.csv and the sg13_lv sweeps of sizing/sweep.sp.",
        "   Do not edit by hand.",
        "",
        "Device sizing",
        "=============",
        "",
        "Every device below is sized by gm/Id from ngspice DC sweeps of sg13_lv_nmos and sg13_lv_pmos at",
        f"the typical corner, 27 C and |Vds| = {DRAIN_VOLTS[0]:.2f} V. The width W is the current divided by the",
        "swept current density at the target gm/Id and the drawn L. Drawn W is the width in the netlist.",
        "gm/gds comes from a second sweep at 50 mV more drain voltage.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Cell",
        "     - Device",
        "     - Block",
        "     - Role",
        "     - Id (uA)",
        "     - gm/Id (1/V)",
        "     - L (um)",
        "     - W (um)",
        "     - Drawn W (um)",
        "     - Vgs (V)",
        "     - gm/gds",
        "     - Rationale",
    ]
    for device in devices:
        result = resolve(device, curves)
        default = BLOCK_INTENTS[device.block]
        reason = device.rationale or default.rationale
        if device.override:
            reason += f" (override: {device.override})"
        if result is None:
            cells = ["", "", f"{device.length_um:g}", "", f"{device.drawn_width_um:g}", "", ""]
        else:
            target, width, vgs, intrinsic = result
            cells = [f"{device.current_ua:g}", f"{target:.1f}", f"{device.length_um:g}", f"{width:.2f}",
                     f"{device.drawn_width_um:g}", f"{vgs:.3f}", f"{intrinsic:.0f}"]
            if abs(device.drawn_width_um / width - 1) > WIDTH_TOLERANCE:
                print(f"gmid: {device.subckt} {device.instance} is drawn at W = {device.drawn_width_um:g} um, "
                      f"{device.drawn_width_um / width:.2f} times the table's {width:.2f} um")
        row = [device.subckt, device.instance, device.block, device.role] + cells + [reason]
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {value}" for value in row[1:])
    Path(out).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sweeps", default="build/sweeps")
    parser.add_argument("--devices", default="sizing/devices.csv")
    parser.add_argument("--out", default="doc/sizing.rst")
    args = parser.parse_args(argv)

    # load every sweep that the devices use
    devices = read_devices(args.devices)
    curves = {}
    for kind, length in sorted({(d.kind, d.length_um) for d in devices if d.kind in ("nmos", "pmos")}):
        print(f"gmid: reading {kind} sweep at L = {length:g} um")
        curves[(kind, length)] = load_curve(args.sweeps, kind, length)

    # resolve and write
    write_table(devices, curves, args.out)
    print(f"gmid: wrote {len(devices)} devices to {args.out}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SweepError as error:
        print(f"gmid: error: {error}", file=sys.stderr)
        sys.exit(1)
