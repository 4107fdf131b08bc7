#!/usr/bin/env python3
"""Area of the drawn core and an estimate for the blocks not yet drawn"""

import argparse
import os
import re
import sys
from pathlib import Path

DRAWN = ["herd_stage1", "herd_stage2", "herd_cmfb"]
UNDRAWN = ["herd_bias", "herd_trim_dac", "herd_comparator", "herd_switches", "herd_feedback"]
DEVICES = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd", "rhigh": "rhigh", "cap_cmim": "cmim"}
SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3}


class AreaError(Exception):
    pass


def length_um(text, where):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)([unm]?)", text.strip().lower())
    if not match:
        raise AreaError(f"{where}: cannot read the length {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def devices(path):
    """List the model and the PCell parameters of every MOSFET, resistor and MIM capacitor in a netlist."""
    path = Path(path)
    if not path.is_file():
        raise AreaError(f"{path} is missing")
    found = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split("$")[0].split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        model = next((field for field in fields if field in DEVICES), None)
        if model is None:
            continue
        where = f"{path}:{number}"
        values = dict(field.split("=", 1) for field in fields if "=" in field)
        if "w" not in values or "l" not in values:
            raise AreaError(f"{where}: {model} without w and l")
        width = length_um(values["w"], where)
        length = length_um(values["l"], where)
        fingers = int(values.get("ng", "1"))
        found.append((DEVICES[model], width, length, fingers))
    if not found:
        raise AreaError(f"{path} holds no device of {', '.join(DEVICES)}")
    return found


class Footprints:
    """Bounding boxes of the kit's PCells, each drawn once."""

    def __init__(self):
        import klayout.db as db

        kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
        sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]
        import sg13g2_pycell_lib  # noqa: F401

        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cache = {}

    def area_um2(self, device):
        if device not in self.cache:
            kind, width, length, fingers = device
            params = {"w": f"{width:g}u", "l": f"{length:g}u"}
            if kind in ("nmos", "pmos"):
                params["ng"] = str(fingers)
            if kind in ("rppd", "rhigh"):
                params["b"] = "0"
            cell = self.layout.create_cell(kind, "SG13_dev", params)
            if cell is None:
                raise AreaError(f"the kit has no PCell {kind}")
            box = cell.dbbox()
            self.cache[device] = box.width() * box.height()
        return self.cache[device]


def footprint_um2(path, footprints):
    """Sum the PCell footprints of a netlist's devices."""
    return sum(footprints.area_um2(device) for device in devices(path))


def gds_area_um2(path):
    """Bounding box of the top cell of a GDS file."""
    import klayout.db as db

    path = Path(path)
    if not path.is_file():
        raise AreaError(f"{path} is missing: run 'make layout'")
    layout = db.Layout()
    layout.read(str(path))
    box = layout.top_cell().dbbox()
    return box.width() * box.height()


def estimate(circuits, drawn_um2, footprints, drawn=DRAWN, undrawn=UNDRAWN):
    """Scale each undrawn block's device footprint by the drawn core's ratio of cell to footprint area."""
    core = sum(footprint_um2(Path(circuits) / f"{name}.sp", footprints) for name in drawn)
    ratio = drawn_um2 / core
    rows = [(name, footprint_um2(Path(circuits) / f"{name}.sp", footprints)) for name in undrawn]
    return core, ratio, [(name, area, area * ratio) for name, area in rows]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--circuits", default="circuits")
    parser.add_argument("--gds", default="build/layout/herd_ota.gds")
    args = parser.parse_args(argv)

    # measure the drawn core
    try:
        drawn = gds_area_um2(args.gds)
        core, ratio, rows = estimate(args.circuits, drawn, Footprints())
    except AreaError as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    print(f"area: herd_ota drawn {drawn:.0f} um2 over {core:.0f} um2 of device footprints, ratio {ratio:.2f}")

    # estimate the rest
    total = drawn
    for name, footprint, area in rows:
        print(f"area: {name} {footprint:.0f} um2 of device footprints, estimate {area:.0f} um2")
        total += area
    print(f"area: total {total:.0f} um2, of which {total - drawn:.0f} um2 estimated")
    return 0


if __name__ == "__main__":
    sys.exit(main())
