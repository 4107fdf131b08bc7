# Datasheet curve helpers

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import plot_curves  # noqa: E402

CASES = Path(__file__).parent / "cases" / "plots"


def sine_record(third_dbc, second_dbc=None, periods=3, points=3001):
    time = np.linspace(0, periods * 1e-6, points)
    signal = 0.4 * np.sin(2 * np.pi * 1e6 * time)
    signal += 0.4 * 10 ** (third_dbc / 20) * np.sin(2 * np.pi * 3e6 * time + 0.3)
    if second_dbc is not None:
        signal += 0.4 * 10 ** (second_dbc / 20) * np.cos(2 * np.pi * 2e6 * time)
    return time, signal


def test_known_third_harmonic():
    time, signal = sine_record(-60)
    levels = plot_curves.harmonics_dbc(time, signal, 1e6)
    assert levels[0] == pytest.approx(0)
    assert levels[2] == pytest.approx(-60, abs=0.1)
    assert levels[1] < -100


def test_second_and_third_are_told_apart():
    time, signal = sine_record(-80, second_dbc=-66)
    levels = plot_curves.harmonics_dbc(time, signal, 1e6)
    assert levels[1] == pytest.approx(-66, abs=0.1)
    assert levels[2] == pytest.approx(-80, abs=0.1)


def test_short_record_fails():
    time, signal = sine_record(-60, periods=0.5)
    with pytest.raises(SystemExit, match="shorter than one period"):
        plot_curves.harmonics_dbc(time, signal, 1e6)


def test_offsets_are_paired_by_seed():
    seeds, untrimmed, trimmed = plot_curves.read_offsets(CASES / "values_offsets.csv")
    assert list(seeds) == [1, 2]
    assert list(untrimmed) == [1.25, -1.5]
    assert list(trimmed) == [-0.1, 0.2]


def test_unpaired_offsets_fail():
    with pytest.raises(SystemExit, match="lacks paired offsets"):
        plot_curves.read_offsets(CASES / "values_unpaired.csv")


def test_missing_values_fail():
    with pytest.raises(SystemExit, match="missing"):
        plot_curves.read_offsets(CASES / "values_absent.csv")
