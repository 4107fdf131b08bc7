"""Sizing table against the netlists"""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sizing"))
import gmid  # noqa: E402


def instances(name):
    """Expand 'XA/XB' and 'XC5_1..6' into instance names, or nothing for a described group."""
    names = []
    for part in name.split("/"):
        ranged = re.fullmatch(r"(X\w*_)(\d+)\.\.(\d+)", part)
        if ranged:
            names += [f"{ranged.group(1)}{index}" for index in range(int(ranged.group(2)), int(ranged.group(3)) + 1)]
        elif re.fullmatch(r"X\w+", part):
            names.append(part)
        else:
            return []
    return names


def netlist_widths(subckt):
    widths = {}
    for line in (ROOT / "circuits" / f"{subckt}.sp").read_text().splitlines():
        match = re.match(r"(X\w+)\s.*?\sw=([\d.]+)u\s.*?(?:ng=(\d+))?", line)
        if match:
            fingers = re.search(r"\sng=(\d+)", line)
            widths[match.group(1)] = (float(match.group(2)), int(fingers.group(1)) if fingers else 1)
    return widths


# rows that name a described group instead of instances are not compared
DEVICES = [d for d in gmid.read_devices(ROOT / "sizing" / "devices.csv") if instances(d.instance)]


@pytest.mark.parametrize("device", DEVICES, ids=[f"{d.subckt}:{d.instance}" for d in DEVICES])
def test_drawn_width_matches_netlist(device):
    names = instances(device.instance)
    print(f"checking {device.subckt} {device.instance} against its netlist")
    widths = netlist_widths(device.subckt)
    for name in names:
        assert name in widths, f"{name} is not in circuits/{device.subckt}.sp"
        width, fingers = widths[name]
        assert width == pytest.approx(device.drawn_width_um, rel=1e-6), name
        assert fingers == device.fingers, name


def test_instance_expansion():
    print("checking the instance-name expansion")
    assert instances("XC5_1..3") == ["XC5_1", "XC5_2", "XC5_3"]
    assert instances("XMINP/XMINN") == ["XMINP", "XMINN"]
    assert instances("SR latch and buffers") == []
