"""Model linearity records"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import linearity  # noqa: E402


def sine_record(third, second=0.0, count=4096):
    phase = 2 * np.pi * linearity.SINE_CYCLES * np.arange(count) / count
    return 0.4 * np.sin(phase) + third * np.sin(3 * phase) + second * np.cos(2 * phase)


@pytest.mark.parametrize("third", [4e-3, 4e-5])
def test_thd_known_answer(third):
    print(f"reading a third harmonic of {third} V on a 0.4 V sine")
    thd, _ = linearity.spectrum_figures(sine_record(third))
    assert thd == pytest.approx(20 * np.log10(third / 0.4), abs=0.01)


@pytest.mark.parametrize("harmonics", [(4e-3, 1e-3), (1e-3, 4e-3)])
def test_thd_sums_harmonics_in_both_orders(harmonics):
    third, second = harmonics
    print(f"reading harmonics of {third} V and {second} V")
    thd, _ = linearity.spectrum_figures(sine_record(third, second))
    assert thd == pytest.approx(10 * np.log10((third**2 + second**2) / 0.4**2), abs=0.01)


def test_inl_known_answer():
    print("reading a ramp with a 0.5 mV bow against its best line")
    source = np.linspace(-0.1, 0.1, 2048)
    output = 4 * source + 0.5e-3 * (1 - 2 * (source / 0.1) ** 2)
    inl, slope = linearity.ramp_inl(np.column_stack([source, output]))
    lsb = linearity.ADC_RANGE_V / 2**linearity.ADC_BITS
    assert slope == pytest.approx(4.0, abs=1e-9)
    assert inl == pytest.approx((0.5e-3 * 4 / 3) / lsb, rel=0.01)


def test_quantised_sine_meets_ideal_sinad():
    print("quantising a clean 0.4 V sine to 10 bits")
    _, sinad = linearity.spectrum_figures(linearity.quantise(sine_record(0.0)))
    assert sinad == pytest.approx(60.0, abs=0.5)


def test_garbled_parameters_fail():
    print("refusing a parameter file that is not a list of overrides")
    with pytest.raises(ValueError):
        linearity.parameter_text(ROOT / "tests" / "cases" / "model" / "loop_garbled.dat", 0.5)


def test_committed_parameters_read_without_their_heading():
    print("reading the committed fit at tt, whose first lines are comments")
    text = linearity.parameter_text(ROOT / "model" / "herd_params_tt.vh", 0.5)
    lines = text.splitlines()
    assert lines[0].startswith(".A0(")
    assert lines[-1] == ".TIME_STEP_NS(0.5)"
    assert not any(line.startswith("//") for line in lines)


def test_failed_run_writes_its_error(tmp_path):
    page = tmp_path / "linearity.rst"
    print("running the records with a missing parameter file")
    assert linearity.main(["--params", str(tmp_path / "missing.vh"), "--run", "a test", "--out", str(page)]) == 1
    assert "failed in a test" in page.read_text()
