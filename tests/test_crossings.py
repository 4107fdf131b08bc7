"""Crossings page reader"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "crossings"

spec = importlib.util.spec_from_file_location("crossings", ROOT / "doc" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

STEP_ROWS = {"settle": "settle_ns", "gain": "gain", "vocm": "vocm_mv", "idd": "idd_ma",
             "startup": "startup_vocm_mv"}
LOOP_ROWS = {"pm_dm": "pm_dm_deg", "pm_cm": "pm_cm_deg"}
CMSTEP_ROWS = {"cm_overshoot": "cm_overshoot_pct", "cm_settle": "cm_settle_ns"}
SYSTEM_ROWS = {"function_tt": "gain", "function": "gain", "offset_trimmed": "offset_trimmed_mv"}


def case(name):
    return (CASES / name).read_text()


def test_known_summary_line():
    print("reading the step bench's summary line at tt")
    line = case("step_met.log").splitlines()[0]
    label, figures = crossings.parse_figures(line, "step")
    assert label == "tt"
    assert figures["settle_ns"] == "78.687"
    assert figures["gain"] == "4.0036"
    assert figures["vlow"] == "-0.40036"
    assert figures["tlast"] == "4.0787e-06"
    assert len(figures) == 13


def test_summary_line_with_at_keys():
    print("reading a summary line of a corner moved with --at")
    label, figures = crossings.parse_figures("loop fast_wcs vdd=1.08: pm_dm_deg=72.435, a0_db=54.115", "loop")
    assert label == "fast_wcs vdd=1.08"
    assert figures == {"pm_dm_deg": "72.435", "a0_db": "54.115"}
    assert crossings.parse_label(label) == ("fast_wcs", {"vdd": "1.08"})
    assert crossings.parse_label("tt temp=-40.0 vdd=1.2") == ("tt", {"temp": "-40.0", "vdd": "1.2"})


@pytest.mark.parametrize("line", [
    "step tt: settle_ns=78.687, gain 4.0036",
    "step tt: settle_ns=78.687, gain=",
    "step tt: settle_ns=78.687,, gain=4.0036",
    "step tt: settle_ns=78.687 gain=4.0036",
    "step tt settle_ns=78.687, gain=4.0036",
    "step tt: settle_ns=78.687, settle_ns=80.1",
    "step tt: settle_ns=78.687, gain=4.0.3",
    "step tt: settle_ns=nan, gain=4.0036",
    "step tt: settle_ns=78.687, gain=inf",
    "step tt: ",
    "loop tt: settle_ns=78.687",
])
def test_garbled_summary_line_fails(line):
    print(f"rejecting {line!r}")
    with pytest.raises(ValueError):
        crossings.parse_figures(line, "step")


@pytest.mark.parametrize("label", ["tt temp", "tt temp=", "tt =95", "tt temp=95 temp=95"])
def test_garbled_label_fails(label):
    print(f"rejecting the label {label!r}")
    with pytest.raises(ValueError):
        crossings.parse_label(label)


def test_known_rows_and_a_miss():
    print("reading verdicts of a met run and of a run with a missed row")
    met = crossings.read_run(case("step_met.log"), "step", "tt", {}, STEP_ROWS)
    assert [name for name, _ in met["rows"]] == list(STEP_ROWS)
    assert all(status == "met on the schematic" for _, status in met["rows"])
    assert met["voided"] is None
    missed = crossings.read_run(case("step_missed.log"), "step", "slow", {"vdd": "0.95"}, STEP_ROWS)
    assert dict(missed["rows"])["gain"] == "missed on the schematic"
    assert dict(missed["rows"])["settle"] == "met on the schematic"
    assert missed["figures"]["gain"] == "4.0668"


def test_loop_miss_at_a_crossing():
    print("reading the CM phase margin missed at fast with 1.08 V")
    run = crossings.read_run(case("loop_fast_1v08.log"), "loop", "fast", {"vdd": "1.08"}, LOOP_ROWS, ["a0_db"])
    assert dict(run["rows"]) == {"pm_dm": "met on the schematic", "pm_cm": "missed on the schematic"}
    assert run["figures"]["pm_cm_deg"] == "40.498"
    assert run["figures"]["pm_dm_deg"] == "57.294"
    assert run["figures"]["a0_db"] == "53.923"


def test_printed_temperature_matches_the_asked_one():
    print("matching temp=-40.0 as printed against --at temp=-40")
    run = crossings.read_run(case("cmstep_tt_cold.log"), "cmstep", "tt", {"temp": "-40"}, CMSTEP_ROWS)
    assert run["figures"]["cm_overshoot_pct"] == "15.491"
    assert run["figures"]["cm_settle_ns"] == "731.88"


def test_system_run_without_samples():
    print("reading the system bench, whose mismatch rows are not judged without samples")
    run = crossings.read_run(case("system_tt.log"), "system", "tt", {}, SYSTEM_ROWS, ["code"])
    assert [name for name, _ in run["rows"]] == ["function_tt", "function"]
    assert run["figures"]["code"] == "32"
    assert run["figures"]["gain"] == "3.9985"


def test_missing_figure_fails():
    print("rejecting a run whose summary line lacks a row's figure")
    log = case("step_met.log").replace(" settle_ns=78.687,", "")
    with pytest.raises(ValueError, match="settle_ns"):
        crossings.read_run(log, "step", "tt", {}, STEP_ROWS)


def test_missing_extra_figure_fails():
    print("rejecting a loop run that does not print a0_db")
    log = case("loop_fast_1v08.log").replace(" a0_db=53.923,", "")
    with pytest.raises(ValueError, match="a0_db"):
        crossings.read_run(log, "loop", "fast", {"vdd": "1.08"}, LOOP_ROWS, ["a0_db"])


def test_missing_summary_line_fails():
    print("rejecting a run with rows and no summary line")
    log = "\n".join(line for line in case("step_met.log").splitlines() if not line.startswith("step "))
    with pytest.raises(ValueError):
        crossings.read_run(log, "step", "tt", {}, STEP_ROWS)


def test_run_without_rows_fails():
    print("rejecting a run in which signoff judged nothing")
    with pytest.raises(ValueError):
        crossings.read_run(case("step_met.log").splitlines()[0], "step", "tt", {}, STEP_ROWS)


def test_missing_closing_line_fails():
    print("rejecting a run cut off before signoff's closing line")
    log = "\n".join(case("step_met.log").splitlines()[:-1])
    with pytest.raises(ValueError, match="closing"):
        crossings.read_run(log, "step", "tt", {}, STEP_ROWS)


def test_unparsed_line_fails():
    print("rejecting a run with a line that the reader does not know")
    lines = case("step_met.log").splitlines()
    log = "\n".join(lines[:2] + ["note: the kit's models were read twice"] + lines[2:])
    with pytest.raises(ValueError, match="unparsed"):
        crossings.read_run(log, "step", "tt", {}, STEP_ROWS)


def test_garbled_row_line_fails():
    print("rejecting an unreadable row line")
    log = case("step_met.log").replace("row gain, met", "row gain met")
    with pytest.raises(ValueError):
        crossings.read_run(log, "step", "tt", {}, STEP_ROWS)


def test_row_of_another_bench_fails():
    print("rejecting a row that belongs to no row of the bench")
    with pytest.raises(ValueError, match="pm_dm"):
        crossings.read_run(case("loop_fast_1v08.log"), "loop", "fast", {"vdd": "1.08"}, {"pm_cm": "pm_cm_deg"})


def test_summary_of_another_corner_fails():
    print("rejecting a summary line of the wrong corner")
    with pytest.raises(ValueError, match="corner"):
        crossings.read_run(case("step_missed.log"), "step", "tt", {"vdd": "0.95"}, STEP_ROWS)


@pytest.mark.parametrize("at", [{}, {"vdd": "1.08"}, {"vdd": "0.95", "temp": "-40"}, {"temp": "0.95"}])
def test_summary_of_other_settings_fails(at):
    print(f"rejecting a run at vdd=0.95 read as one with {at}")
    with pytest.raises(ValueError):
        crossings.read_run(case("step_missed.log"), "step", "slow", at, STEP_ROWS)


def test_voided_run_keeps_the_reason():
    print("reading a run that signoff voided")
    run = crossings.read_run(case("loop_voided.log"), "loop", "tt", {}, LOOP_ROWS, ["a0_db"])
    assert run["figures"] == {}
    assert "fc_cm" in run["voided"]
    assert all(status == "not measured" for _, status in run["rows"])


def test_crossings_set_what_they_are_named_for():
    print("checking the process, passives, supply and temperature of every crossing")
    expected = {
        "slow": ["ss", "wcs", "1.08", "-40"],
        "fast_1v08": ["ff", "bcs", "1.08", "95"],
        "slow_bcs": ["ss", "bcs", "1.08", "-40"],
        "fast_wcs": ["ff", "wcs", "1.32", "95"],
        "tt_cold": ["tt", "typical", "1.2", "-40"],
        "tt_hot": ["tt", "typical", "1.2", "95"],
    }
    found = {}
    for name, config, corner, at in crossings.CROSSINGS:
        corners, _ = crossings.load_config(config)
        found[name] = crossings.conditions(corners[corner], at)
    assert found == expected


def test_figure_table_marks_a_miss_and_a_figure_without_row():
    print("writing the loop table with a miss at one crossing")
    _, specs = crossings.load_config(crossings.PASSIVES)
    runs = []
    for index, (name, *_) in enumerate(crossings.CROSSINGS):
        missed = ["pm_cm"] if index == 1 else []
        runs.append({"crossing": name, "bench": "loop", "problem": None, "missed": missed,
                     "figures": {"pm_dm_deg": f"6{index}.5", "pm_cm_deg": f"4{index}.5", "fc_dm_mhz": "13.5"}})
    lines = crossings.figure_table("loop", runs, specs)
    text = "\n".join(lines)
    assert "**41.5** (missed)" in text
    assert "**40.5**" not in text and "**61.5**" not in text
    row = lines.index("   * - ``fc_dm_mhz``")
    assert lines[row + 1] == "     - no row"
    assert lines[row + 2:row + 8] == ["     - 13.5"] * 6
