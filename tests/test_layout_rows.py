"""Layout script rows and netlist checks"""

import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import herd_ota  # noqa: E402

DECK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "ihp-sg13g2.drc"


def device(model, nets, width, length, fingers):
    return {"model": model, "nets": nets, "w": width, "l": length, "ng": fingers, "drawn": 0.0}


def kit_drc(gds, tmp_path):
    """Run the kit's KLayout deck on one thread and return its violations by rule."""
    report = tmp_path / "drc.lyrdb"
    command = ["klayout", "-b", "-r", str(DECK), "-rd", "input=%s" % gds, "-rd", "report=%s" % report,
               "-rd", "topcell=herd_ota", "-rd", "thr=1", "-rd", "threads=1", "-rd", "run_mode=flat"]
    print("running the kit DRC on %s" % gds)
    result = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert report.is_file(), "the kit DRC wrote no report"
    root = ElementTree.parse(report).getroot()
    assert root.find("categories") is not None, "the kit DRC report has no categories"
    found = {}
    for item in root.iter("item"):
        rule = item.findtext("category").strip("'")
        found[rule] = found.get(rule, 0) + 1
    return found


@pytest.mark.parametrize("kind, tie", [("nmos", "VSS"), ("pmos", "VDD")])
def test_one_um_fingers_with_a_free_source(tmp_path, kind, tie):
    devices = {"XM1": device("sg13_lv_" + kind, ["D", "G", "S", tie], 2.0, 1.04, 2),
               "XM2": device("sg13_lv_" + kind, ["S", "G", tie, tie], 1.0, 1.04, 1)}
    sheet = herd_ota.Sheet(devices)
    row = herd_ota.Row(sheet, kind, 0.0, tie, [(0.0, [("XM1", 2), ("XM2", 1)])],
                       tracks={"S": 0.24, "D": 0.76}, gates={"G": 0})
    sheet.connect()
    gds = tmp_path / "rows.gds"
    sheet.layout.write(str(gds))

    # source and drain tracks both over the 1 um fingers
    source, drain = row.at("S"), row.at("D")
    print("source track at %.2f um, drain track at %.2f um" % (source[2], drain[2]))
    assert drain[2] - source[2] == pytest.approx(0.52)
    assert all(abs(entry["drawn"] - 1) < 1e-9 for entry in devices.values())

    found = kit_drc(gds, tmp_path)
    print("violations: %s" % (found or "none"))
    assert found == {}


def test_kit_drc_finds_a_planted_gap(tmp_path):
    devices = {"XM1": device("sg13_lv_nmos", ["D", "G", "S", "VSS"], 2.0, 1.04, 2)}
    sheet = herd_ota.Sheet(devices)
    herd_ota.Row(sheet, "nmos", 0.0, "VSS", [(0.0, [("XM1", 2)])], tracks={"S": 0.24, "D": 0.76}, gates={"G": 0})
    sheet.box("Metal2", 0.0, 3.0, 2.0, 3.3)
    sheet.box("Metal2", 0.0, 3.4, 2.0, 3.7)
    gds = tmp_path / "gap.gds"
    sheet.layout.write(str(gds))
    found = kit_drc(gds, tmp_path)
    print("violations: %s" % found)
    assert any(rule.startswith("M2.b") for rule in found)


def test_mirror_takes_partners_and_turns_each_piece():
    half = [("~XSTAGE1.XMLOADP", 1), ("XSTAGE1.XMVBNL", 2), ("^XSTAGE1.XMCASP", 31)]
    right = herd_ota.mirror(half)[3:]
    print("right half: %s" % right)
    assert right == [("XSTAGE1.XMCASN", 31), ("^XSTAGE1.XMVBNL", 2), ("^~XSTAGE1.XMLOADN", 1)]


def test_unknown_device_stops_the_script():
    sheet = herd_ota.Sheet({})
    with pytest.raises(SystemExit, match="lacks"):
        sheet.device("XSTAGE1.XMNONE")


def run_script(folder, tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "herd_ota.py"), "--circuits", str(folder),
                             "--gds", str(tmp_path / "core.gds")], capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def copy_circuits(tmp_path, name, old, new):
    folder = tmp_path / "circuits"
    folder.mkdir()
    for path in (ROOT / "circuits").glob("herd_*.sp"):
        (folder / path.name).write_text(path.read_text())
    path = folder / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return folder


def test_device_left_undrawn_stops_the_script(tmp_path):
    extra = "XMEXTRA X1P CMG VSS VSS sg13_lv_nmos w=2u l=1.04u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u\n"
    folder = copy_circuits(tmp_path, "herd_stage1.sp", ".ends herd_stage1", extra + ".ends herd_stage1")
    result = run_script(folder, tmp_path)
    assert result.returncode != 0
    assert "not drawn exactly once: XSTAGE1.XMEXTRA" in result.stderr
    assert not (tmp_path / "core.gds").exists()


def test_device_missing_from_the_netlist_stops_the_script(tmp_path):
    folder = copy_circuits(tmp_path, "herd_cmfb.sp", "XMCMO CMO CMO VSS VSS", "* XMCMO CMO CMO VSS VSS")
    result = run_script(folder, tmp_path)
    assert result.returncode != 0
    assert "XCMFB.XMCMO, which the netlist lacks" in result.stderr
