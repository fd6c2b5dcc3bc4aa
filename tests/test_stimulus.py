import json
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import stimulus  # noqa: E402

T = 1 / 2.4e9


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    out = tmp_path_factory.mktemp("stim")
    stimulus.main(["stimulus.py", str(out)])
    return out


def source_points(text, name):
    block = re.search(rf"^{name} \S+ \S+ PWL\((.*?)\+ \)", text, re.S | re.M).group(1)
    tokens = block.replace("+", " ").split()
    times = [float(t[:-1]) * 1e-12 for t in tokens[0::2]]
    return list(zip(times, tokens[1::2]))


def pulses(points):
    """(start, stop) of each pulse at half swing."""
    edges = [t for (t, a), (u, b) in zip(points, points[1:]) if a != b]
    rising = edges[0::2]
    return [(r + stimulus.EDGE / 2, f + stimulus.EDGE / 2) for r, f in zip(rising, edges[1::2])]


def test_master_width_and_half_period_offset(folder):
    text = (folder / "system.inc").read_text()
    info = json.loads((folder / "system.json").read_text())
    window = next(w for w in info["windows"] if w["name"] == "a1_master")
    inside = lambda p: window["start_ns"] * 1e-9 < p[0] < window["stop_ns"] * 1e-9
    p_half = [p for p in pulses(source_points(text, "vpwm_p")) if inside(p)]
    n_half = [p for p in pulses(source_points(text, "vpwm_n")) if inside(p)]
    assert len(p_half) >= 15
    for start, stop in p_half:
        assert stop - start == pytest.approx(T / 2, abs=0.01e-12)
    following = next(start for start, _ in n_half if start > p_half[0][0])
    assert following - p_half[0][0] == pytest.approx(T / 2, abs=0.01e-12)


def test_slave_stream_is_fixed_width(folder):
    text = (folder / "system.inc").read_text()
    widths = {round((b - a) * 1e15) for a, b in pulses(source_points(text, "vpws_p"))}
    assert widths == {185000}


def test_envelope_follows_amplitude(folder):
    text = (folder / "system.inc").read_text()
    info = json.loads((folder / "system.json").read_text())
    points = [(t, float(v)) for t, v in source_points(text, "venvofs")]
    window = next(w for w in info["windows"] if w["name"] == "ab4_slave")
    middle = (window["start_ns"] + window["stop_ns"]) / 2 * 1e-9
    level = [v for t, v in points if t <= middle][-1]
    assert level == pytest.approx(0.25)


def test_calibration_ends_inside_the_limit(folder):
    info = json.loads((folder / "system.json").read_text())
    assert info["done_expected_ns"] - info["release_ns"] <= 133.34
    assert info["windows"][0]["start_ns"] > info["done_expected_ns"]
    assert info["t_stop_ns"] <= 215.0


def test_mismatch_sample_stops_after_the_step(folder):
    text = (folder / "system.inc").read_text()
    info = json.loads((folder / "system.json").read_text())
    stops = {window["name"]: window["stop_ns"] for window in info["windows"]}
    assert info["mismatch_windows"] == ["ab_slave", "ab_master"]
    assert info["t_stop_mismatch_ns"] == pytest.approx(max(stops["ab_slave"], stops["ab_master"]))
    assert info["t_stop_mismatch_ns"] <= 170.0
    assert f".param t_stop_mismatch={info['t_stop_mismatch_ns']:.4f}n" in text


def test_unknown_mismatch_segment_fails():
    with pytest.raises(ValueError, match="no segment"):
        stimulus.Schedule("bad", 32, [("ab_slave", 0.5, 1, 10e-9)], mismatch_last="ab_master")


def test_amam_spans_twelve_log_spaced_amplitudes(folder):
    info = json.loads((folder / "amam.json").read_text())
    amplitudes = sorted(w["amplitude"] for w in info["windows"])
    assert len(amplitudes) == 12 and amplitudes[-1] == pytest.approx(1.0)
    ratios = {round(b / a, 6) for a, b in zip(amplitudes, amplitudes[1:])}
    assert len(ratios) == 1
    assert info["t_stop_ns"] <= 350.0


def test_idle_stream_is_held_low_after_calibration(folder):
    text = (folder / "system.inc").read_text()
    info = json.loads((folder / "system.json").read_text())
    master = next(w for w in info["windows"] if w["name"] == "a1_master")
    slave = next(w for w in info["windows"] if w["name"] == "ab4_slave")
    within = lambda w: lambda p: w["start_ns"] * 1e-9 < p[0] < w["stop_ns"] * 1e-9
    assert not [p for p in pulses(source_points(text, "vpws_p")) if within(master)(p)]
    assert not [p for p in pulses(source_points(text, "vpwm_p")) if within(slave)(p)]
    assert [p for p in pulses(source_points(text, "vpws_p")) if within(slave)(p)]
    assert [p for p in pulses(source_points(text, "vpws_p")) if p[0] < info["done_expected_ns"] * 1e-9]
    assert [p for p in pulses(source_points(text, "vpwm_p")) if p[0] < info["done_expected_ns"] * 1e-9]


def level_at(points, t):
    return [v for u, v in points if u <= t][-1]


def test_settle_holds_each_code_for_two_strobes(folder):
    text = (folder / "settle.inc").read_text()
    info = json.loads((folder / "settle.json").read_text())
    period = info["clk_period_ns"] * 1e-9
    assert info["slave_rise_ns"] - info["hold_open_ns"] == pytest.approx(period / 4 * 1e9, abs=1e-3)
    trials = info["trials"]
    assert trials[0]["code"] == 32
    assert trials[0]["start_ns"] == pytest.approx(info["slave_rise_ns"])
    assert {t["kind"] for t in trials} == {"search", "stress"}
    bits = {bit: source_points(text, f"vcode{bit}") for bit in range(6)}
    for index, trial in enumerate(trials):
        length = (trial["stop_ns"] - trial["start_ns"]) * 1e-9
        assert length == pytest.approx((3 if index == 0 else 2) * period)
        middle = (trial["start_ns"] + 5) * 1e-9
        code = sum(1 << bit for bit in range(6) if level_at(bits[bit], middle) == "{vdd}")
        assert code == trial["code"]
    assert info["t_stop_ns"] > trials[-1]["stop_ns"] - 3.33
    assert {info["lsb_codes"][0], info["lsb_codes"][1]} <= {t["code"] for t in trials}


def test_model_core_grid_takes_vg_from_the_tap(folder):
    text = (folder / "model_core.inc").read_text()
    info = json.loads((folder / "model_core.json").read_text())
    grid = [w for w in info["windows"] if w["mode"] == "master" and w["tap_v"] is not None]
    assert sorted((w["tap_v"], w["amplitude"]) for w in grid) == sorted(
        (tap, width) for tap in stimulus.MODEL_GRID_TAPS for width in stimulus.MODEL_GRID_WIDTHS)
    taps = [w["tap_v"] for w in grid]
    assert max(abs(b - a) for a, b in zip(taps, taps[1:])) <= 0.35 + 1e-9

    def level(name, t):
        points = [(time, value) for time, value in source_points(text, name) if time <= t]
        return points[-1][1]

    # the select is high in slave and grid windows, low in the master windows at VREFH, and the
    # tap holds the window's own level while it is measured
    for window in info["windows"]:
        middle = (window["start_ns"] + window["stop_ns"]) / 2 * 1e-9
        on_tap = window["mode"] == "slave" or window["tap_v"] is not None
        assert level("vtapsel", middle) == ("{vdd}" if on_tap else "0")
        if on_tap:
            assert float(level("vtap", middle)) == pytest.approx(window["tap_v"])
