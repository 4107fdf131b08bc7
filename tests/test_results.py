"""Results tables"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import results  # noqa: E402


def test_missing_run_fails(tmp_path):
    print("reading a run folder that holds no report")
    with pytest.raises(results.ResultsError):
        results.collect(tmp_path)


def test_garbled_values_fail(tmp_path):
    folder = tmp_path / "build" / "signoff" / "herd" / "spec"
    folder.mkdir(parents=True)
    (folder / "values.csv").write_text("row,where,value,unit,netlist\nsettle,tt,fast,ns,schematic\n")
    print("reading a values.csv with a word for a number")
    with pytest.raises(results.ResultsError):
        results.read_values(tmp_path, "herd")


@pytest.mark.parametrize("order", [1, -1])
def test_range_in_both_orders(order):
    row = {"name": "settle", "figure": "step.settle_ns", "max": 250, "unit": "ns", "about": "settling"}
    found = [("tt", 113.7), ("slow", 100.2), ("fast", 107.8)][::order]
    print(f"summarising three corners in order {order}")
    summary = results.summarise("herd", row, {"settle": found}, {"settle": "pass"}, [])
    assert (summary["min"], summary["typ"], summary["max"]) == ("100.2", "113.7", "113.7")
    assert summary["state"] == "met"


def test_pending_row_is_marked():
    row = {"name": "a0", "figure": "loop.a0_db", "min": 60, "unit": "dB"}
    summary = results.summarise("herd", row, {"a0": [("tt", 55.0)]}, {"a0": "fail"},
                                ["herd:spec:a0               loaded open-loop gain"])
    assert summary["state"] == "missed, pending"


def test_row_without_value_fails():
    with pytest.raises(results.ResultsError):
        results.summarise("herd", {"name": "idd", "figure": "step.idd_ma", "max": 1.2}, {}, {}, [])
