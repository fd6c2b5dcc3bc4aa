import json
import shutil
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "doc" / "plots.py"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
PICTURES = ("amam", "ampm", "pout_pae", "calibration", "ofdm_constellation", "ofdm_spectrum")
VDD = 1.8


def stimulus(folder):
    # the amam bench's twelve amplitudes and the model bench's eight, out of order as the schedules list them
    folder.mkdir()
    for name, count in (("amam", 12), ("model_amam", 8)):
        values = list(np.geomspace(0.02, 1.0, count))
        windows = [{"name": f"a{value:.4f}", "amplitude": value} for value in values[::-1]]
        (folder / f"{name}.json").write_text(json.dumps({"windows": windows}))


def system_wave(path):
    time = np.arange(0, 60e-9, 20e-12)
    code = np.zeros_like(time, dtype=int)
    for k, strobe in enumerate(np.arange(6) * 5e-9 + 5e-9):
        code[time >= strobe] |= 1 << (5 - k)
    columns = {
        "time": time,
        "vout": np.sin(2 * np.pi * 2.4e9 * time),
        "rst_n": np.where(time >= 1.25e-9, VDD, 0.0),
        "done": np.where(time >= 36e-9, VDD, 0.0),
        "cal_sat": np.zeros_like(time),
        "clk": np.where((time * 200e6) % 1 < 0.5, VDD, 0.0),
        "vdet": 1.0 + 0.1 * (1 - np.exp(-time / 10e-9)) + 0.01 * np.sin(2 * np.pi * 2.4e9 * time),
        "vhold": np.full_like(time, 1.05),
    }
    for bit in range(5, -1, -1):
        columns[f"code{bit}"] = np.where(code >> bit & 1, VDD, 0.0)
    rows = np.column_stack(list(columns.values()))
    text = " ".join(columns) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows)
    path.write_text(text + "\n")


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    base = tmp_path_factory.mktemp("plots")
    stimulus(base / "stim")
    spec = base / "run" / "spec"
    for corner in CORNERS:
        model = spec / "model" / corner
        model.mkdir(parents=True)
        shutil.copy(CASES / "model_params.json", model / "params.json")
        shutil.copy(CASES / "plots_model_command.log", model / "command.log")
        amam = spec / "amam" / corner
        amam.mkdir(parents=True)
        shutil.copy(CASES / "plots_amam_post.log", amam / "post.log")
    (spec / "system" / "tt").mkdir(parents=True)
    system_wave(spec / "system" / "tt" / "rf.txt")
    return base


def plots(base, run, out, *extra):
    command = [sys.executable, str(SCRIPT), "--run", str(run), "--label", "test run",
               "--out", str(out), "--stim", str(base / "stim"), *extra]
    return subprocess.run(command, capture_output=True, text=True)


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def copy_run(base, tmp_path):
    return Path(shutil.copytree(base / "run", tmp_path / "run"))


def test_every_picture_is_made(run, tmp_path):
    result = plots(run, run / "run", tmp_path / "out")
    assert result.returncode == 0, result.stderr
    for name in PICTURES:
        path = tmp_path / "out" / f"{name}.png"
        assert path.is_file(), name
        assert png_size(path) == (700, 450)
        assert path.stat().st_size < 120_000


def test_missing_file_fails(run, tmp_path):
    copy = copy_run(run, tmp_path)
    (copy / "spec" / "amam" / "ff_hot" / "post.log").unlink()
    result = plots(run, copy, tmp_path / "out")
    assert result.returncode != 0
    assert "ff_hot/post.log: no such file" in result.stderr
    assert not (tmp_path / "out").exists()


def test_garbled_line_fails(run, tmp_path):
    copy = copy_run(run, tmp_path)
    log = copy / "spec" / "model" / "ss_hot" / "command.log"
    log.write_text(log.read_text().replace("a3_transistor_dbm = -2.29019", "a3_transistor_dbm = -2.29O19"))
    result = plots(run, copy, tmp_path / "out")
    assert result.returncode != 0
    assert "a3_transistor_dbm is not a number" in result.stderr


def test_amam_run_without_pae_fails(run, tmp_path):
    copy = copy_run(run, tmp_path)
    log = copy / "spec" / "amam" / "tt" / "post.log"
    log.write_text("".join(line for line in log.read_text().splitlines(True) if "_pae_pct" not in line))
    result = plots(run, copy, tmp_path / "out")
    assert result.returncode != 0
    assert "no figure p00_pae_pct" in result.stderr


def test_some_corners_say_what_is_left_out(run, tmp_path):
    result = plots(run, run / "run", tmp_path / "out", "--corners", "tt")
    assert result.returncode == 0, result.stderr
    assert "ofdm_constellation.png and ofdm_spectrum.png not made" in result.stderr
    assert (tmp_path / "out" / "calibration.png").is_file()
