import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model_bench  # noqa: E402
from rfmeas import MeasureError  # noqa: E402

F0 = model_bench.F_RF
T_RF = 1 / F0
VDD = 1.8


def cosine(amplitude, phase_deg, time):
    return amplitude * np.cos(2 * np.pi * F0 * time + math.radians(phase_deg))


def pulses(time, low, edge=20e-12):
    """Train at the RF period, low for `low` seconds around the middle of each period."""
    distance = np.abs(np.mod(time, T_RF) - T_RF / 2)
    return VDD * np.clip((distance - low / 2) / edge + 0.5, 0.0, 1.0)


# phasor

@pytest.mark.parametrize("phase", [35.0, -35.0, 160.0, -160.0])
def test_phasor_of_a_cosine(phase):
    # DC and a second harmonic must not count
    time = np.arange(0, 10e-9, 1e-12)
    vout = 0.5 + cosine(0.7, phase, time) + 0.2 * np.cos(4 * np.pi * F0 * time)
    value = model_bench.phasor({"time": time, "vout": vout}, "vout", 2e-9, 6)
    assert abs(value) == pytest.approx(0.7, rel=1e-3)
    assert math.degrees(np.angle(value)) == pytest.approx(phase, abs=0.05)


def test_phasor_of_a_sine_is_90_degrees_behind():
    time = np.arange(0, 10e-9, 1e-12)
    data = {"time": time, "vout": 0.3 * np.sin(2 * np.pi * F0 * time)}
    value = model_bench.phasor(data, "vout", 3e-9, 4)
    assert abs(value) == pytest.approx(0.3, rel=1e-3)
    assert math.degrees(np.angle(value)) == pytest.approx(-90.0, abs=0.05)


def test_phasor_outside_the_run_fails():
    time = np.arange(0, 10e-9, 1e-12)
    data = {"time": time, "vout": cosine(1.0, 0.0, time)}
    with pytest.raises(MeasureError, match="outside"):
        model_bench.phasor(data, "vout", 9e-9, 6)


def test_phasor_missing_column_fails():
    time = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(MeasureError, match="vout"):
        model_bench.phasor({"time": time, "vg": time}, "vout", 2e-9, 6)


# low_width

@pytest.mark.parametrize("low", [100e-12, 150e-12])
def test_low_width_of_a_pulse_train(low):
    time = np.arange(0, 10e-9, 1e-12)
    data = {"time": time, "dp": pulses(time, low)}
    assert model_bench.low_width(data, "dp", 2e-9, 8e-9, VDD / 2) == pytest.approx(low, abs=0.2e-12)


def test_low_width_of_the_inverted_train_is_the_high_width():
    time = np.arange(0, 10e-9, 1e-12)
    data = {"time": time, "dp": VDD - pulses(time, 100e-12)}
    width = model_bench.low_width(data, "dp", 2e-9, 8e-9, VDD / 2)
    assert width == pytest.approx(T_RF - 100e-12, abs=0.2e-12)


@pytest.mark.parametrize("start,stop", [(0.0, 120e-12), (130e-12, 250e-12)])
def test_low_width_without_a_whole_low_pulse_fails(start, stop):
    # low from 133 to 283 ps: the first window has no fall, the second no rise after it
    time = np.arange(0, 10e-9, 1e-12)
    data = {"time": time, "dp": pulses(time, 150e-12)}
    with pytest.raises(MeasureError, match="no whole low pulse"):
        model_bench.low_width(data, "dp", start, stop, VDD / 2)


def test_low_width_of_a_flat_line_fails():
    time = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(MeasureError, match="no whole low pulse"):
        model_bench.low_width({"time": time, "dp": np.full_like(time, VDD)}, "dp", 2e-9, 8e-9, VDD / 2)


# core_tables

# mode, tap or input width, VG, output amplitude, absolute phase, DP low width (ps)
SLAVE_LEVELS = [("slave", 0.4, 0.9, 0.8, -15.0, 185.0),
                ("slave", 1.0, 1.5, 1.4, 0.0, 185.0),
                ("slave", 0.1, 0.6, 0.5, -40.0, 185.0)]
MASTER_LEVELS = [("master", 150.0, 2.45, 1.9, 160.0, 140.0),
                 ("master", 208.3, 2.45, 2.2, 170.0, 200.0),
                 ("master", 120.0, 2.45, 1.5, -175.0, 110.0)]
# master widths with VG from the tap: (tap, input width), VG, amplitude, phase, DP width
GRID_LEVELS = [("grid", (1.05, 208.3), 2.05, 1.6, 150.0, 197.0),
               ("grid", (0.7, 208.3), 1.70, 1.1, 140.0, 196.0),
               ("grid", (0.7, 120.0), 1.71, 0.7, 170.0, 107.0),
               ("grid", (1.05, 120.0), 2.04, 0.9, 175.0, 108.0)]


def core_run(levels, length=3e-9):
    """Core trace and schedule with one level every 3 ns and its window of 6 cycles inside."""
    time = np.arange(0, len(levels) * length, 1e-12)
    columns = {name: np.zeros_like(time) for name in ("vout", "vg", "dp", "vb")}
    windows = []
    for k, (mode, setting, vg, amplitude, phase, low) in enumerate(levels):
        inside = (time >= k * length) & (time < (k + 1) * length)
        columns["vout"][inside] = cosine(amplitude, phase, time[inside])
        columns["vg"][inside] = vg
        columns["vb"][inside] = 0.75 + 0.01 * k
        columns["dp"][inside] = pulses(time[inside], low * 1e-12)
        start = k * length + 0.3e-9
        tap, width = {"slave": (setting, 185.0), "master": (None, setting), "grid": setting}[mode]
        windows.append({"mode": "slave" if mode == "slave" else "master", "tap_v": tap,
                        "pw_in_ps": width, "start_ns": start * 1e9, "stop_ns": (start + 6 * T_RF) * 1e9})
    return {"time": time, **columns}, {"f_rf_hz": F0, "cycles": 6, "windows": windows}


@pytest.mark.parametrize("master", [MASTER_LEVELS, MASTER_LEVELS[::-1]])
def test_core_tables_sorted_and_relative_to_the_widest_master(master):
    data, schedule = core_run(SLAVE_LEVELS + master)
    master_rows, slave_rows, grid_rows = model_bench.core_tables(data, schedule, VDD)
    assert grid_rows == []

    assert [row["pw_in"] for row in master_rows] == [120.0, 150.0, 208.3]
    assert [row["pw_dp"] for row in master_rows] == pytest.approx([110.0, 140.0, 200.0], abs=0.2)
    assert [row["vout"] for row in master_rows] == pytest.approx([1.5, 1.9, 2.2], rel=1e-3)
    # -175 degrees is 15 degrees past the reference at 170
    assert [row["phase"] for row in master_rows] == pytest.approx([15.0, -10.0, 0.0], abs=0.05)

    assert [row["vg"] for row in slave_rows] == pytest.approx([0.6, 0.9, 1.5], abs=1e-6)
    assert [row["tap"] for row in slave_rows] == [0.1, 0.4, 1.0]
    assert [row["vout"] for row in slave_rows] == pytest.approx([0.5, 0.8, 1.4], rel=1e-3)
    assert [row["vb"] for row in slave_rows] == pytest.approx([0.77, 0.75, 0.76], abs=1e-6)
    assert [row["pw_dp"] for row in slave_rows] == pytest.approx([185.0] * 3, abs=0.2)
    # 150, 175 and 190 degrees from the reference, so the last one is unwrapped past 180
    assert [row["phase"] for row in slave_rows] == pytest.approx([150.0, 175.0, 190.0], abs=0.05)


@pytest.mark.parametrize("levels", [SLAVE_LEVELS[:2] + MASTER_LEVELS, SLAVE_LEVELS + MASTER_LEVELS[1:]])
def test_core_tables_with_two_levels_in_a_mode_fail(levels):
    data, schedule = core_run(levels)
    with pytest.raises(MeasureError, match="three levels"):
        model_bench.core_tables(data, schedule, VDD)


@pytest.mark.parametrize("grid", [GRID_LEVELS, GRID_LEVELS[::-1]])
def test_master_grid_from_the_core_run(grid):
    data, schedule = core_run(SLAVE_LEVELS + MASTER_LEVELS + grid)
    master_rows, _, grid_rows = model_bench.core_tables(data, schedule, VDD)
    assert len(master_rows) == 3
    table = model_bench.grid_table(grid_rows, master_rows)
    # rows by tap, columns by width; VG is the mean over each row, and each width the DP width
    # of the VREFH row with the same input width, not the grid's own narrower DP
    assert table["vg_v"] == pytest.approx([1.705, 2.045], abs=1e-6)
    assert table["pw_ps"] == pytest.approx([110.0, 200.0], abs=0.2)
    assert table["vout_v"] == [pytest.approx([0.7, 1.1], rel=1e-3), pytest.approx([0.9, 1.6], rel=1e-3)]
    # phases against the master output at 208.3 ps (170 degrees)
    assert table["phase_deg"] == [pytest.approx([0.0, -30.0], abs=0.05), pytest.approx([5.0, -20.0], abs=0.05)]


@pytest.mark.parametrize("grid", [GRID_LEVELS[:3], GRID_LEVELS[:2], GRID_LEVELS + GRID_LEVELS[:1]])
def test_master_grid_with_a_missing_or_repeated_cell_fails(grid):
    data, schedule = core_run(SLAVE_LEVELS + MASTER_LEVELS + grid)
    master_rows, _, grid_rows = model_bench.core_tables(data, schedule, VDD)
    with pytest.raises(MeasureError, match="master grid"):
        model_bench.grid_table(grid_rows, master_rows)


def test_master_grid_without_its_width_at_vrefh_fails():
    master = MASTER_LEVELS[:2] + [("master", 130.0, 2.45, 1.6, -178.0, 118.0)]
    data, schedule = core_run(SLAVE_LEVELS + master + GRID_LEVELS)
    master_rows, _, grid_rows = model_bench.core_tables(data, schedule, VDD)
    with pytest.raises(MeasureError, match="input width 120"):
        model_bench.grid_table(grid_rows, master_rows)


def test_core_tables_missing_dp_fails():
    data, schedule = core_run(SLAVE_LEVELS + MASTER_LEVELS)
    del data["dp"]
    with pytest.raises(MeasureError, match="dp"):
        model_bench.core_tables(data, schedule, VDD)


# buffer_response

VB = 0.8
SCALE = model_bench.BUFFER_CODE / 64


def buffer_run(first=1.0, gain=0.97, offset=-0.012, tau=1e-9, dead=0.4e-9, delay=3e-9, slew=0.12e9,
               tone_shift=0.0, follows=1.0, slew_down=0.09e9):
    """The buffer deck's VENV with a VG that lags each step with dead time and a first-order
    lag, follows the tone after a delay, slews up to VREFH from 335 ns and back down to the
    tap from 360 ns."""
    time = np.arange(0, 385e-9 + 1e-12, 20e-12)
    edges = [(30e-9, first, 0.8), (60e-9, 0.8, 0.45), (80e-9, 0.45, 0.2), (100e-9, 0.2, 0.05),
             (120e-9, 0.05, 0.6)]
    corners = [(0.0, first)]
    for t_edge, before, after in edges:
        corners += [(t_edge, before), (t_edge + 50e-12, after)]
    span = np.interp(time, *zip(*corners))
    tone = np.where(time >= 130e-9, 0.4 * np.sin(2 * np.pi * 10e6 * (time - 130e-9 - tone_shift)), 0.0)

    vg = np.full_like(time, VB + offset + gain * SCALE * first)
    for t_edge, before, after in edges:
        late = np.maximum(time - t_edge - dead, 0.0)
        vg += follows * gain * SCALE * (after - before) * (1 - np.exp(-late / tau))
    vg = np.where(time >= 130e-9, VB + offset + gain * SCALE
                  * (0.6 + 0.4 * np.sin(2 * np.pi * 10e6 * (time - 130e-9 - delay))), vg)
    tap = vg.copy()
    start = np.interp(335e-9, time, vg)
    vg = np.where(time >= 335e-9, np.minimum(start + slew * (time - 335e-9), 2.45), vg)
    top = np.interp(360e-9, time, vg)
    vg = np.where(time >= 360e-9, np.maximum(top - slew_down * (time - 360e-9), tap), vg)
    return {"time": time, "vg": vg, "venv": VB + span + tone, "vbsrc": np.full_like(time, VB), "span": span}


@pytest.mark.parametrize("first", [1.0, 0.6])
def test_buffer_known_answer(first):
    # 1.0 V gives the deck's falling small step, 0.6 V a rising one
    figures = model_bench.buffer_response(buffer_run(first=first))
    assert figures["gain"] == pytest.approx(0.97, abs=1e-4)
    assert figures["offset_v"] == pytest.approx(-0.012, abs=1e-4)
    assert figures["fit_residual_mv"] < 0.01
    assert figures["lead_ns"] == pytest.approx(3.0, abs=0.01)
    assert figures["tau_ns"] == pytest.approx(1.0, abs=0.01)
    assert figures["dead_ns"] == pytest.approx(0.4, abs=0.01)
    assert figures["slew_up_v_per_ns"] == pytest.approx(0.12, rel=0.01)
    assert figures["slew_down_v_per_ns"] == pytest.approx(0.09, rel=0.01)


@pytest.mark.parametrize("up,down", [(0.3e9, 0.2e9), (0.2e9, 0.3e9)])
def test_buffer_slews_up_and_down_apart(up, down):
    figures = model_bench.buffer_response(buffer_run(slew=up, slew_down=down))
    assert figures["slew_up_v_per_ns"] == pytest.approx(up * 1e-9, rel=0.01)
    assert figures["slew_down_v_per_ns"] == pytest.approx(down * 1e-9, rel=0.01)


def test_buffer_vg_that_never_falls_fails():
    data = buffer_run()
    late = data["time"] >= 360e-9
    data["vg"][late] = np.interp(360e-9, data["time"], data["vg"])
    with pytest.raises(MeasureError, match="does not fall"):
        model_bench.buffer_response(data)


@pytest.mark.parametrize("shift", [-2e-12, 0.0, 2e-12])
def test_buffer_lead_holds_when_venv_crosses_a_hair_either_side_of_the_window_start(shift):
    # a VENV crossing taken a period late would find VG's after SLAVE falls at 335 ns
    figures = model_bench.buffer_response(buffer_run(tone_shift=shift, delay=6e-9 + shift))
    assert figures["lead_ns"] == pytest.approx(6.0, abs=0.01)


def test_buffer_without_the_tone_fails():
    data = buffer_run()
    data["venv"] = VB + data["span"]
    with pytest.raises(MeasureError, match="VENV"):
        model_bench.buffer_response(data)


def test_buffer_other_lag_and_slew():
    figures = model_bench.buffer_response(buffer_run(gain=0.9, tau=2e-9, dead=1e-9, delay=1.5e-9, slew=0.3e9))
    assert figures["gain"] == pytest.approx(0.9, abs=1e-4)
    assert figures["tau_ns"] == pytest.approx(2.0, abs=0.01)
    assert figures["dead_ns"] == pytest.approx(1.0, abs=0.01)
    assert figures["lead_ns"] == pytest.approx(1.5, abs=0.01)
    assert figures["slew_up_v_per_ns"] == pytest.approx(0.3, rel=0.01)


@pytest.mark.parametrize("follows", [0.0, 0.2])
def test_buffer_vg_that_does_not_move_fails(follows):
    # a fifth of the step is 29 mV
    with pytest.raises(MeasureError, match="VG moved"):
        model_bench.buffer_response(buffer_run(follows=follows))


def test_buffer_missing_span_fails():
    data = buffer_run()
    del data["span"]
    with pytest.raises(MeasureError, match="span"):
        model_bench.buffer_response(data)


# detector_table

@pytest.mark.parametrize("amplitudes", [[0.2, 0.3, 0.45, 0.56, 0.7, 0.9],
                                        [0.9, 0.7, 0.56, 0.45, 0.3, 0.2],
                                        [0.56, 0.2, 0.9, 0.3, 0.7, 0.45]])
def test_detector_table_sorted_by_amplitude(amplitudes):
    # Levels step over 200 ps, as in the deck. VDET carries RF ripple, which the mean over two
    # whole cycles must take out.
    length = model_bench.DET_LEVEL
    time = np.arange(0, model_bench.DET_LEVELS * length, 2e-12)
    corners = [(0.0, amplitudes[0])]
    for k in range(1, len(amplitudes)):
        corners += [(k * length, amplitudes[k - 1]), (k * length + 200e-12, amplitudes[k])]
    envelope = np.interp(time, *zip(*corners))
    data = {"time": time, "vout": cosine(1.0, 30.0, time) * envelope,
            "vdet": 0.2 + 0.9 * envelope + 0.02 * np.sin(2 * np.pi * F0 * time)}
    vout, vdet = model_bench.detector_table(data)
    expected = sorted(amplitudes)
    assert vout == pytest.approx(expected, rel=1e-3)
    assert vdet == pytest.approx([0.2 + 0.9 * a for a in expected], abs=1e-4)


def test_detector_table_short_run_fails():
    time = np.arange(0, 4 * model_bench.DET_LEVEL, 2e-12)
    data = {"time": time, "vout": cosine(0.5, 0.0, time), "vdet": np.full_like(time, 0.6)}
    with pytest.raises(MeasureError, match="outside"):
        model_bench.detector_table(data)


# noise_rms

def test_noise_rms_from_the_log():
    log = "No. of Data Rows : 181\nonoise_total = 8.600000e-04\nDoing analysis at TEMP = 27\n"
    assert model_bench.noise_rms(log) == pytest.approx(8.6e-4, rel=1e-9)


@pytest.mark.parametrize("line", ["", "onoise_total = nan", "onoise_total = inf", "onoise_total = 0.000000e+00",
                                  "onoise_total = -8.600000e-04", "inoise_total = 8.6e-04"])
def test_noise_rms_without_a_positive_total_fails(line):
    with pytest.raises(MeasureError):
        model_bench.noise_rms(f"No. of Data Rows : 181\n{line}\n")


def test_noise_rms_garbled_number_fails():
    # a ValueError, which main reports like a failed measurement
    with pytest.raises(ValueError):
        model_bench.noise_rms("onoise_total = 8.6e-0x4\n")


# comparator_offset

def comparator_run(threshold, periods=34, wrong_strobe=None):
    """The cmp deck's clock and triangle of 0.25 mV steps, into a comparator that goes high
    through the high phase when VDIFF at the strobe is above threshold."""
    t0, tclk, thigh, tedge = 1e-9, 13.3333e-9, 3.3333e-9, 100e-12
    time = np.arange(0, t0 + periods * tclk + 5e-12, 10e-12)
    phase = np.where(time >= t0, np.mod(time - t0, tclk), tclk)
    clk = VDD * np.clip(np.minimum(phase / tedge, (thigh + tedge - phase) / tedge), 0.0, 1.0)
    step = np.floor((time - t0 - thigh - 2e-9) / tclk)
    vdiff = 0.25e-3 * np.where(step < 16, step - 8, 24 - step)
    high = vdiff > threshold
    if wrong_strobe is not None:
        strobe = np.floor((time - t0) / tclk) == wrong_strobe
        high = np.where(strobe, ~high, high)
    cmp = np.where((phase >= tedge) & (phase <= thigh) & high, VDD, 0.0)
    return {"time": time, "clk": clk, "cmp": cmp, "vdiff": vdiff}


@pytest.mark.parametrize("threshold,offset", [(0.6e-3, -0.6e-3), (-0.6e-3, 0.6e-3), (0.1e-3, -0.1e-3)])
def test_comparator_offset_is_minus_the_threshold(threshold, offset):
    assert model_bench.comparator_offset(comparator_run(threshold), VDD) == pytest.approx(offset, abs=0.13e-3)


@pytest.mark.parametrize("threshold,wrong_strobe", [(3e-3, None), (-3e-3, None), (0.6e-3, 3)])
def test_comparator_that_changes_other_than_twice_fails(threshold, wrong_strobe):
    # a stuck output, and one wrong decision at -1.5 mV that makes four changes
    with pytest.raises(MeasureError, match="not twice"):
        model_bench.comparator_offset(comparator_run(threshold, wrong_strobe=wrong_strobe), VDD)


def test_comparator_short_run_fails():
    with pytest.raises(MeasureError, match="strobes"):
        model_bench.comparator_offset(comparator_run(0.6e-3, periods=20), VDD)


# AM-AM error

@pytest.mark.parametrize("errors,signed", [([0.1, -0.3, 0.2], -0.3), ([-0.3, 0.2, 0.1], -0.3),
                                           ([0.1, 0.2, -0.3], -0.3), ([0.3, -0.2, 0.1], 0.3),
                                           ([-0.1, -0.2, 0.3], 0.3)])
def test_amam_error_is_the_largest_difference_with_its_sign(errors, signed):
    measured = [-12.0, 3.5, 10.0]
    predicted = [level + error for level, error in zip(measured, errors)]
    largest, worst = model_bench.amam_error(predicted, measured)
    assert largest == pytest.approx(abs(signed), abs=1e-9)
    assert worst == pytest.approx(signed, abs=1e-9)


def test_amam_error_of_unequal_lists_fails():
    with pytest.raises(ValueError):
        model_bench.amam_error([1.0, 2.0], [1.0, 2.0, 3.0])


# expand

def test_expand_inlines_project_includes(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "ROOT", tmp_path)
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "outer.inc").write_text("* outer\n.INCLUDE $ROOT/cells/inner.inc\nr1 a b 1k\n")
    (tmp_path / "cells" / "inner.inc").write_text("c1 a 0 1f\n")
    (tmp_path / "deck.sp").write_text(
        "title\n"
        ".include $ROOT/cells/outer.inc\n"
        ".include /pdk/models.spice\n"
        '.model ctrl d_cosim sim_args=["$ROOT/build/rtl/huncasc_ctrl.vvp"]\n'
        ".param path=$ROOT/build/stim\n")
    assert model_bench.expand(tmp_path / "deck.sp") == [
        "title",
        "* from cells/outer.inc",
        "* outer",
        "* from cells/inner.inc",
        "c1 a 0 1f",
        "r1 a b 1k",
        ".include /pdk/models.spice",
        '.model ctrl d_cosim sim_args=["./cosim.vvp"]',
        f".param path={tmp_path}/build/stim",
    ]


def test_expand_missing_include_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "ROOT", tmp_path)
    (tmp_path / "deck.sp").write_text("title\n.include $ROOT/build/stim/model_core.inc\n")
    with pytest.raises(MeasureError, match="no such file"):
        model_bench.expand(tmp_path / "deck.sp")


def test_expand_include_of_itself_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "ROOT", tmp_path)
    (tmp_path / "loop.inc").write_text("r1 a b 1k\n.include $ROOT/loop.inc\n")
    (tmp_path / "deck.sp").write_text("title\n.include $ROOT/loop.inc\n")
    with pytest.raises(MeasureError, match="includes itself"):
        model_bench.expand(tmp_path / "deck.sp")


def test_expand_buffer_deck_leaves_no_root():
    lines = model_bench.expand(model_bench.DECKS / "buffer.sp")
    assert lines[0].startswith("huncasc model buffer")
    assert "* from benches/vb_replica.inc" in lines
    assert not any("$ROOT" in line for line in lines)
