import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "huncasc_ctrl.sv"
BENCH = ROOT / "tests" / "cases" / "ctrl_slave_gate.sv"


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed, so the ctrl bench can't run")
    return path


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    output = tmp_path_factory.mktemp("ctrl") / "ctrl_slave_gate.vvp"
    result = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-o", str(output), str(RTL), str(BENCH)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return output


# a search inside the range, both saturating ends and both neighbours of the first trial
@pytest.mark.parametrize("target,saturated", [(41, 0), (0, 1), (63, 1), (32, 0), (31, 0)])
def test_slave_gate_and_search_timing(compiled, target, saturated):
    result = subprocess.run([tool("vvp"), "-n", str(compiled), f"+target={target}"],
                            capture_output=True, text=True, timeout=60)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert re.search(r"^errors = 0$", log, re.M), log
    assert re.search(r"^PASS$", log, re.M), log
    figures = dict(re.findall(r"(\w+) = (\d+)", log))
    assert int(figures["code"]) == target
    assert int(figures["cal_sat"]) == saturated
    assert int(figures["done_fall"]) == 10
    assert int(figures["t_cal_ps"]) <= 133300
