import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "logic.py"
CASES = ROOT / "tests" / "cases"
PATCH = ROOT / "tests" / "faults" / "ctrl_decision_polarity.patch"


def run(tmp_path, *options, env=None):
    result = subprocess.run([sys.executable, str(SCRIPT), "--work", str(tmp_path / "work"), *options],
                            capture_output=True, text=True, timeout=300, env=env)
    return result.returncode, result.stdout, result.stderr


def figures(out):
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", out, re.M)}


def test_product_passes(tmp_path):
    status, out, err = run(tmp_path)
    assert status == 0, err
    assert figures(out) == {"failures": 0, "reset_unknowns": 0}


def test_known_answer(tmp_path):
    case = str(CASES / "logic_known_answer.sv")
    status, out, err = run(tmp_path, "--bench", case, "--reset-bench", case)
    assert status == 0, err
    assert figures(out) == {"failures": 3, "reset_unknowns": 2}


def test_decision_polarity_fault_is_caught(tmp_path):
    tool = shutil.which("patch")
    if tool is None:
        pytest.fail("patch is not installed, so the fault can't be applied")
    (tmp_path / "rtl").mkdir()
    shutil.copy(ROOT / "rtl" / "huncasc_ctrl.sv", tmp_path / "rtl")
    subprocess.run([tool, "-p1", "-i", str(PATCH)], cwd=tmp_path, check=True, capture_output=True)
    status, out, err = run(tmp_path, "--rtl", str(tmp_path / "rtl" / "huncasc_ctrl.sv"))
    assert status == 0, err
    assert figures(out)["failures"] > 0


@pytest.mark.parametrize("case", ["logic_garbled.sv", "logic_silent.sv"])
def test_unreadable_or_missing_figure_fails(tmp_path, case):
    status, out, err = run(tmp_path, "--bench", str(CASES / case))
    assert status != 0
    assert "failures" not in out and "reset_unknowns" not in out
    assert "logic:" in err


@pytest.mark.parametrize("option", ["--rtl", "--bench", "--reset-bench"])
def test_missing_file_fails(tmp_path, option):
    status, out, err = run(tmp_path, option, str(tmp_path / "none.sv"))
    assert status != 0
    assert out == ""
    assert "does not exist" in err


def test_missing_tool_fails(tmp_path):
    status, out, err = run(tmp_path, env={**os.environ, "PATH": str(tmp_path)})
    assert status != 0
    assert out == ""
    assert "not installed" in err
