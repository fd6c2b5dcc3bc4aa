import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loopprobe  # noqa: E402

CASE = ROOT / "tests" / "cases" / "loopprobe_loop.sp"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBRARY = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
HEADER = "frequency probe_out probe_out probe_in probe_in probe_i probe_i"


# the known loop, simulated once

@pytest.fixture(scope="module")
def loop(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loop")
    lines = CASE.read_text().split("\n")
    deck = [lines[0], f".lib {LIBRARY} tt"] + lines[1:]
    (folder / "loop.sp").write_text("\n".join(deck))
    result = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=50)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = dict(re.findall(r"^(ref_ugf|ref_pm) = (\S+)$", result.stdout, re.M))
    assert set(figures) == {"ref_ugf", "ref_pm"}, result.stdout
    return folder, float(figures["ref_ugf"]), float(figures["ref_pm"])


def test_reference_is_the_designed_loop(loop):
    # gain 66.7 after the divider, poles near 100 kHz and 11 MHz
    _, ugf, margin = loop
    assert 4.5e6 < ugf < 6.5e6
    assert 58 < margin < 68


@pytest.mark.parametrize("variant, side", [("out", "out"), ("in", "in"), ("swap", "out")])
def test_probe_finds_the_known_margin(loop, variant, side):
    folder, ugf, margin = loop
    result, = loopprobe.measure(folder, [variant], side)
    assert result["ugf"] == pytest.approx(ugf, rel=0.01)
    assert result["margin"] == pytest.approx(margin, abs=0.5)
    assert result["count"] == 1


def test_voltage_ratio_alone_misses(loop):
    # r3 loads the probe, so the current run matters here and a Tv-only answer is far off
    folder, ugf, margin = loop
    run = loopprobe.read_ac(folder / "probe_v_out.txt")
    found, found_margin, _ = loopprobe.phase_margin(run["frequency"], -run["probe_out"] / run["probe_in"])
    assert abs(found / ugf - 1) > 0.1
    assert abs(found_margin - margin) > 2


@pytest.mark.parametrize("variant, side", [("in", "out"), ("out", "in")])
def test_wrong_injection_side_fails(loop, variant, side):
    folder, _, _ = loop
    with pytest.raises(loopprobe.MeasureError, match="positive"):
        loopprobe.measure(folder, [variant], side)


def test_swapped_runs_fail(loop, tmp_path):
    folder, _, _ = loop
    shutil.copy(folder / "probe_v_out.txt", tmp_path / "probe_i_out.txt")
    shutil.copy(folder / "probe_i_out.txt", tmp_path / "probe_v_out.txt")
    with pytest.raises(loopprobe.MeasureError, match="1 V injected"):
        loopprobe.measure(tmp_path, ["out"])


def test_main_prints_figures_and_leaves_out_the_cross_check(loop, monkeypatch, capsys):
    folder, ugf, margin = loop
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert loopprobe.main(["loopprobe.py", "out", "swap"]) == 0
    printed = capsys.readouterr().out
    figures = dict(re.findall(r"^(\w+) = (\S+)$", printed, re.M))
    assert float(figures["pm_deg"]) == pytest.approx(margin, abs=0.5)
    assert float(figures["ugf_mhz"]) == pytest.approx(ugf / 1e6, rel=0.01)
    assert "pm_break_deg" not in figures
    assert "pm_break_deg not printed" in printed


def test_main_prints_the_cross_check(loop, monkeypatch, capsys, tmp_path):
    # the voltage run's own Tv stands in for a loop-broken copy
    folder, _, _ = loop
    lines = (folder / "probe_v_out.txt").read_text().strip().split("\n")
    with_break = [lines[0] + " break_out break_out break_in break_in"]
    for line in lines[1:]:
        fields = line.split()
        with_break.append(" ".join(fields + fields[1:5]))
    (tmp_path / "probe_v_out.txt").write_text("\n".join(with_break) + "\n")
    shutil.copy(folder / "probe_i_out.txt", tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loopprobe.main(["loopprobe.py", "out"]) == 0
    figures = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    assert 63 < float(figures["pm_break_deg"]) < 68


# arithmetic on a loop written out directly

def write_runs(folder, name, frequency, gain, broken=None):
    """A unilateral probe: the voltage run carries T as -v_out/v_in and no current enters the input side.

    broken, if given, is written as the loop-broken copy's -break_out/break_in.
    """
    v_in = 1 / (1 + gain)
    v_out = -gain / (1 + gain)
    zero = np.zeros_like(frequency)
    voltage = [v_out, v_in, zero]
    header = HEADER
    if broken is not None:
        voltage += [-broken, np.ones_like(broken)]
        header += " break_out break_out break_in break_in"
    for kind, columns, names in (("v", voltage, header), ("i", (v_in, v_in, zero), HEADER)):
        rows = [names]
        for index, f in enumerate(frequency):
            fields = [f"{f:.10e}"]
            for value in columns:
                fields += [f"{value[index].real:.10e}", f"{value[index].imag:.10e}"]
            rows.append(" ".join(fields))
        (folder / f"probe_{kind}_{name}.txt").write_text("\n".join(rows) + "\n")


def three_poles(frequency):
    s = 1j * frequency
    return 1000 / ((1 + s / 1e4) * (1 + s / 1e7) * (1 + s / 2e7))


def test_three_pole_margin_past_the_phase_wrap(tmp_path):
    # phase reaches -270 deg within the sweep, so angle() wraps and must be unwrapped
    frequency = np.logspace(2, 10, 8 * 40 + 1)
    write_runs(tmp_path, "three", frequency, three_poles(frequency))
    low, high = 1e6, 1e8
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(three_poles(middle)) > 1 else (low, middle)
    expected = 180 + math.degrees(sum(-math.atan(low / pole) for pole in (1e4, 1e7, 2e7)))
    result, = loopprobe.measure(tmp_path, ["three"])
    assert result["ugf"] == pytest.approx(low, rel=0.005)
    assert result["margin"] == pytest.approx(expected, abs=0.5)
    assert 0 < expected < 45


def test_lowest_of_several_crossings(tmp_path):
    # a sharp resonance at 30 MHz lifts the loop above unity again past the first crossing
    frequency = np.logspace(2, 10, 8 * 400 + 1)
    s = 1j * frequency
    write_runs(tmp_path, "plain", frequency, three_poles(frequency))
    resonance = 1 / (1 + s / (30 * 3e7) + (s / 3e7) ** 2)
    write_runs(tmp_path, "peak", frequency, three_poles(frequency) * resonance)
    plain, peak = loopprobe.measure(tmp_path, ["plain", "peak"])
    assert plain["count"] == 1
    assert peak["count"] == 2
    assert peak["ugf"] == pytest.approx(plain["ugf"], rel=0.1)
    assert peak["margin"] < 0


def test_sweep_ending_above_unity_fails(tmp_path):
    frequency = np.logspace(2, 6, 161)
    write_runs(tmp_path, "short", frequency, three_poles(frequency))
    with pytest.raises(loopprobe.MeasureError, match="still above unity"):
        loopprobe.measure(tmp_path, ["short"])


# missing and garbled input

def test_missing_file_fails(loop, tmp_path, monkeypatch):
    folder, _, _ = loop
    shutil.copy(folder / "probe_v_out.txt", tmp_path)
    with pytest.raises(loopprobe.MeasureError, match="no such file"):
        loopprobe.measure(tmp_path, ["out"])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loopprobe.main(["loopprobe.py", "out"]) == 1


@pytest.mark.parametrize("damage, message", [
    (lambda lines: lines[:1], "fewer than two rows"),
    (lambda lines: lines[:40] + [lines[40][:30]] + lines[41:], "fields"),
    (lambda lines: lines[:40] + [lines[40].replace("e", "x", 2)] + lines[41:], "not a number"),
    (lambda lines: ["freq probe_out"] + lines[1:], "header"),
    (lambda lines: lines[:40] + [lines[40].replace(lines[40].split()[1], "nan")] + lines[41:], "not finite"),
    (lambda lines: [lines[0]] + lines[1:][::-1], "rising"),
    (lambda lines: [], "empty"),
])
def test_garbled_file_fails(loop, tmp_path, damage, message):
    folder, _, _ = loop
    lines = (folder / "probe_i_out.txt").read_text().strip().split("\n")
    (tmp_path / "probe_i_out.txt").write_text("\n".join(damage(lines)) + "\n")
    shutil.copy(folder / "probe_v_out.txt", tmp_path)
    with pytest.raises(loopprobe.MeasureError, match=message):
        loopprobe.measure(tmp_path, ["out"])


def test_no_level_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loopprobe.main(["loopprobe.py"]) == 2
    with pytest.raises(loopprobe.MeasureError):
        loopprobe.measure(tmp_path, [])


def test_noisy_cross_check_is_left_out(tmp_path, monkeypatch, capsys):
    # one level's loop-broken sweep crosses unity three times, so no pm_break_deg at all
    frequency = np.logspace(2, 10, 8 * 400 + 1)
    s = 1j * frequency
    plain = three_poles(frequency)
    write_runs(tmp_path, "clean", frequency, plain, broken=plain)
    write_runs(tmp_path, "noisy", frequency, plain, broken=plain / (1 + s / (30 * 3e7) + (s / 3e7) ** 2))
    clean, noisy = loopprobe.measure(tmp_path, ["clean", "noisy"])
    assert clean["break_margin"] == pytest.approx(clean["margin"], abs=1e-6)
    assert noisy["break_margin"] is None
    assert "2 unity crossings" in noisy["break_note"]
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loopprobe.main(["loopprobe.py", "clean", "noisy"]) == 0
    printed = capsys.readouterr().out
    assert "pm_break_deg =" not in printed
    assert "pm_break_deg not printed" in printed
    assert f"pm_deg = {clean['margin']:.6g}" in printed
