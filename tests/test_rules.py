"""Own LU.b and wide-metal spacing check"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "tests" / "cases" / "rules"))
import check_rules  # noqa: E402
import latchup  # noqa: E402
import wide_metal  # noqa: E402
from shapes import new  # noqa: E402


def write(tmp_path, name, draw):
    layout, cell = new()
    draw(layout, cell)
    path = tmp_path / (name + ".gds")
    layout.write(str(path))
    return path


@pytest.mark.parametrize("name, draw, failed, worst", latchup.CASES, ids=[c[0] for c in latchup.CASES])
def test_latchup(tmp_path, name, draw, failed, worst):
    path = write(tmp_path, name, draw)
    layout, top = check_rules.load(str(path))
    measured, _ = check_rules.latchup(layout, top)
    print("%s: worst distance %.3f um" % (name, measured))
    if worst is not None:
        assert measured == pytest.approx(worst, abs=0.05)
    assert check_rules.check(str(path)) == failed


@pytest.mark.parametrize("name, draw, failed", wide_metal.CASES, ids=[c[0] for c in wide_metal.CASES])
def test_wide_metal(tmp_path, name, draw, failed):
    path = write(tmp_path, name, draw)
    assert check_rules.check(str(path)) == failed


def run(path):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "check_rules.py"), str(path)], capture_output=True, text=True)


def test_command_passes_and_fails(tmp_path):
    good = run(write(tmp_path, "near", latchup.near))
    bad = run(write(tmp_path, "far", latchup.far))
    print(good.stdout + bad.stdout)
    assert good.returncode == 0 and "rules: passed" in good.stdout
    assert bad.returncode == 1 and "LU.b" in bad.stdout and "FAIL" in bad.stdout


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    print(result.stdout)
    assert result.returncode == 2


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x07 not a stream file at all" * 10)
    result = run(path)
    print(result.stdout)
    assert result.returncode == 2


def test_two_top_cells_fail(tmp_path):
    layout, cell = new()
    layout.create_cell("other")
    path = tmp_path / "two.gds"
    layout.write(str(path))
    result = run(path)
    print(result.stdout)
    assert result.returncode == 2
