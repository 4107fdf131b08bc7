"""gm/Id sizing script"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sizing"))
import gmid  # noqa: E402

THRESHOLD = 0.40
GAIN = 2e-4  # A/V^2 for the swept 10 um device


def square_law(vgs):
    overdrive = np.clip(vgs - THRESHOLD, 0.0, None)
    return GAIN * overdrive**2 + 1e-12


def write_sweep(path, vgs, current, header="v-sweep vgs id"):
    rows = [f" {header}"]
    rows += [f" {v:.8e}  {v:.8e}  {i:.8e}" for v, i in zip(vgs, current)]
    path.write_text("\n".join(rows) + "\n")


def write_pair(folder, kind="nmos", length="0.52u", slope=0.02):
    vgs = np.arange(0.0, 1.2001, 0.005)
    write_sweep(folder / f"{kind}_vds600_L{length}", vgs, square_law(vgs))
    write_sweep(folder / f"{kind}_vds650_L{length}", vgs, square_law(vgs) * (1 + slope * 0.05))
    return vgs


def test_square_law_gm_id_is_two_over_overdrive(tmp_path):
    print("checking gm/Id = 2/Vov on a square-law device")
    vgs = write_pair(tmp_path)
    ratio = gmid.gm_over_id(*gmid.load_sweep(tmp_path / "nmos_vds600_L0.52u"))
    for overdrive in (0.1, 0.2, 0.4):
        index = int(np.argmin(np.abs(vgs - (THRESHOLD + overdrive))))
        assert ratio[index] == pytest.approx(2 / overdrive, rel=0.02)


def test_square_law_density_and_gate_voltage(tmp_path):
    print("checking the interpolated operating point at 10 /V")
    write_pair(tmp_path)
    curve = gmid.load_curve(tmp_path, "nmos", 0.52)
    density, vgs, intrinsic = curve.at_gm_id(10.0)
    # 10 /V is an overdrive of 0.2 V
    assert vgs == pytest.approx(THRESHOLD + 0.2, abs=0.005)
    assert density == pytest.approx(GAIN * 0.04 / gmid.SWEEP_WIDTH_UM, rel=0.03)
    # gds = slope * Id, so gm/gds = (gm/Id) / slope
    assert intrinsic == pytest.approx(10.0 / 0.02, rel=0.03)


def test_width_follows_current(tmp_path):
    print("checking that twice the current gives twice the width")
    write_pair(tmp_path)
    curves = {("nmos", 0.52): gmid.load_curve(tmp_path, "nmos", 0.52)}
    make = lambda current: gmid.Device("c", "m", "nmos", "active_load", "load", current, None, None,
                                       0.52, 1, 1.0, "", "")
    _, small, _, _ = gmid.resolve(make(10.0), curves)
    _, large, _, _ = gmid.resolve(make(20.0), curves)
    assert large == pytest.approx(2 * small, rel=1e-6)
    assert small == pytest.approx(10e-6 / (GAIN * 0.04 / gmid.SWEEP_WIDTH_UM), rel=0.03)


def test_missing_sweep_is_rejected(tmp_path):
    print("checking that a missing sweep stops the table")
    with pytest.raises(gmid.SweepError, match="missing sweep"):
        gmid.load_curve(tmp_path, "pmos", 0.52)


def test_garbled_sweep_is_rejected(tmp_path):
    print("checking that a garbled sweep stops the table")
    write_pair(tmp_path)
    path = tmp_path / "nmos_vds600_L0.52u"
    lines = path.read_text().split("\n")
    lines[40] = " 1.95e-01  1.95e-01  garbage"
    path.write_text("\n".join(lines))
    with pytest.raises(gmid.SweepError, match="unreadable line"):
        gmid.load_sweep(path)


def test_wrong_header_is_rejected(tmp_path):
    print("checking that a sweep of other vectors is refused")
    vgs = np.arange(0.0, 1.2001, 0.005)
    write_sweep(tmp_path / "nmos_vds600_L0.52u", vgs, square_law(vgs), header="v-sweep vds id")
    with pytest.raises(gmid.SweepError, match="header"):
        gmid.load_sweep(tmp_path / "nmos_vds600_L0.52u")


def test_truncated_sweep_is_rejected(tmp_path):
    print("checking that a cut-off sweep is refused")
    vgs = np.arange(0.0, 0.05, 0.005)
    write_sweep(tmp_path / "nmos_vds600_L0.52u", vgs, square_law(vgs))
    with pytest.raises(gmid.SweepError, match="only"):
        gmid.load_sweep(tmp_path / "nmos_vds600_L0.52u")


def test_target_outside_sweep_is_rejected(tmp_path):
    print("checking that an unreachable gm/Id is refused")
    write_pair(tmp_path)
    curve = gmid.load_curve(tmp_path, "nmos", 0.52)
    with pytest.raises(gmid.SweepError, match="outside"):
        curve.at_gm_id(1.0)
