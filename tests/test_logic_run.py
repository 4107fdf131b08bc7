"""Logic bench runner"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic"


def project_copy(tmp_path, model, params=ROOT / "model" / "herd_params_tt.vh"):
    """Copy the logic, one model and its parameters into a scratch project."""
    project = tmp_path / "project"
    shutil.copytree(ROOT / "logic", project / "logic")
    (project / "model").mkdir(parents=True)
    if model is not None:
        shutil.copy(model, project / "model" / "herd_model.sv")
    if params is not None:
        shutil.copy(params, project / "model" / "herd_params_tt.vh")
    return project


def run(project):
    print(f"running logic/run.sh in {project}")
    return subprocess.run(["bash", "logic/run.sh"], cwd=project, capture_output=True, text=True,
                          env={"PATH": os.environ["PATH"], "SIGNOFF_DIR": str(project / "run")})


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\d+)", line)
        assert match, f"stdout carries a line that is not a figure: {line!r}"
        found[match[1]] = int(match[2])
    return found


def test_design_passes_with_the_model(tmp_path):
    model = ROOT / "model" / "herd_model.sv"
    assert model.exists(), "model/herd_model.sv is missing, so the logic bench cannot run"
    result = run(project_copy(tmp_path, model))
    assert result.returncode == 0, result.stderr[-2000:]
    assert figures(result.stdout) == {"failures": 0, "reset_unknowns": 0}


def test_every_failed_case_is_counted(tmp_path):
    result = run(project_copy(tmp_path, CASES / "stuck_comparator_model.sv"))
    assert result.returncode == 0, result.stderr[-2000:]
    failed = len(re.findall(r"^case .*: FAIL with \d+ mismatches$", result.stderr, re.MULTILINE))
    listed = len(re.findall(r"^case .*: FAIL .*, listed miss$", result.stderr, re.MULTILINE))
    passed = len(re.findall(r"^case .*: pass", result.stderr, re.MULTILINE))
    print(f"{failed} cases failed, {listed} listed misses failed and {passed} passed with the comparator stuck high")
    assert failed > 20
    assert listed == 1
    assert figures(result.stdout) == {"failures": failed, "reset_unknowns": 0}


@pytest.mark.parametrize("model", ["garbled_model.sv", "stopping_model.sv", None])
def test_broken_model_fails_the_run(tmp_path, model):
    result = run(project_copy(tmp_path, None if model is None else CASES / model))
    print(result.stderr[-600:])
    assert result.returncode != 0
    assert "failures" not in result.stdout


def test_missing_parameters_fail_the_run(tmp_path):
    print("running the logic bench without the model's parameters at tt")
    result = run(project_copy(tmp_path, ROOT / "model" / "herd_model.sv", params=None))
    print(result.stderr[-600:])
    assert result.returncode != 0
    assert "failures" not in result.stdout
