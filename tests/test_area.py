# Area estimate

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import area  # noqa: E402

CASES = Path(__file__).parent / "cases" / "area"


class WidthTimesLength:
    """Footprint of W x L, so that each answer can be worked by hand."""

    def area_um2(self, device):
        kind, width, length, fingers = device
        return width * length


def test_devices_are_read_with_their_parameters():
    found = area.devices(CASES / "herd_core.sp")
    assert found == [("nmos", 2.0, 1.0, 2), ("rppd", 1.0, 10.0, 1)]


def test_wire_loads_are_not_devices():
    assert area.devices(CASES / "herd_block.sp") == [("cmim", 10.0, 10.0, 1)]


def test_estimate_scales_by_the_drawn_ratio():
    # core footprint 2 + 10 = 12 um2 drawn as 48 um2, so the ratio is 4 and the block's 100 um2 becomes 400
    drawn = 48.0
    core, ratio, rows = area.estimate(CASES, drawn, WidthTimesLength(), ["herd_core"], ["herd_block"])
    assert core == pytest.approx(12.0)
    assert ratio == pytest.approx(4.0)
    assert rows == [("herd_block", pytest.approx(100.0), pytest.approx(400.0))]


def test_nanometre_lengths_are_scaled():
    assert area.length_um("130n", "case") == pytest.approx(0.13)
    assert area.length_um("0.13u", "case") == pytest.approx(0.13)


def test_garbled_length_fails():
    with pytest.raises(area.AreaError, match="cannot read"):
        area.devices(CASES / "herd_garbled.sp")


def test_netlist_without_devices_fails():
    with pytest.raises(area.AreaError, match="no device"):
        area.devices(CASES / "herd_empty.sp")


def test_missing_netlist_fails():
    with pytest.raises(area.AreaError, match="missing"):
        area.devices(CASES / "herd_missing.sp")
