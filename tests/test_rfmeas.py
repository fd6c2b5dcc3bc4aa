import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import rfmeas  # noqa: E402

F0 = 2.4e9


def write(folder, columns):
    names = list(columns)
    rows = np.column_stack([columns[n] for n in names])
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows)
    (folder / "rf.txt").write_text(text + "\n")


def tone(time, harmonic, amplitude, phase=0.0):
    return amplitude * np.cos(2 * np.pi * harmonic * F0 * time + phase)


def peak_columns(amplitude=1.0, pdc=0.05, pin=0.001, vdg=(4.0, 4.5), vds=(1.2, 1.5),
                 sides=(0.55, 0.45), h2=0.3, h3=0.02, common=0.25):
    """OUTP and OUTN about 1.8 V, whose fundamentals add up to the differential amplitude in the
    ratio of sides. H2 and H3 are differential, common is the 2f0 tone that both sides share."""
    time = np.arange(0, 24e-9 + 1e-15, 2e-12)
    plus, minus = (amplitude * side / sum(sides) for side in sides)
    outp = (1.8 + tone(time, 1, plus) + tone(time, 2, h2 / 2, 0.7) + tone(time, 3, h3 / 2, -1.1)
            + tone(time, 2, common, 0.3))
    outn = (1.8 - tone(time, 1, minus) - tone(time, 2, h2 / 2, 0.7) - tone(time, 3, h3 / 2, -1.1)
            + tone(time, 2, common, 0.3))
    return {
        "time": time,
        "vout": outp - outn,
        "voutp": outp,
        "voutn": outn,
        "pdc": np.full_like(time, pdc),
        "pin": np.full_like(time, pin),
        "vdg_p": vdg[0] * (0.5 + 0.5 * np.sin(2 * np.pi * F0 * time)),
        "vdg_n": vdg[1] * (0.5 - 0.5 * np.sin(2 * np.pi * F0 * time)),
        "vds_p": np.full_like(time, vds[0]),
        "vds_n": np.full_like(time, vds[1]),
    }


def test_peak_known_answer(tmp_path):
    # 1 V peak differential into 50 ohm is 10 mW, 10 dBm; the second harmonic must not count
    write(tmp_path, peak_columns())
    figures = rfmeas.measure("peak", tmp_path, tmp_path)
    assert figures["pout_dbm"] == pytest.approx(10.0, abs=0.02)
    assert figures["pdc_mw"] == pytest.approx(50.0, rel=1e-3)
    assert figures["pae_pct"] == pytest.approx(100 * (0.010 - 0.001) / 0.05, abs=0.1)


def test_peak_twice_the_swing_is_6_db_more(tmp_path):
    write(tmp_path, peak_columns(amplitude=2.0))
    assert rfmeas.measure("peak", tmp_path, tmp_path)["pout_dbm"] == pytest.approx(16.02, abs=0.02)


@pytest.mark.parametrize("vdg,vds", [((4.0, 4.5), (1.2, 1.5)), ((4.5, 4.0), (1.5, 1.2))])
def test_peak_stress_takes_the_worse_half_in_either_order(tmp_path, vdg, vds):
    write(tmp_path, peak_columns(vdg=vdg, vds=vds))
    figures = rfmeas.measure("peak", tmp_path, tmp_path)
    assert figures["vdg_cas_max_v"] == pytest.approx(4.5, abs=0.01)
    assert figures["vds_sw_max_v"] == pytest.approx(1.5, abs=1e-6)


@pytest.mark.parametrize("side", ["vds_p", "vds_n"])
def test_peak_start_stress_is_the_first_2_ns_only(tmp_path, side):
    # a 2.1 V spike at 1 ns counts for the start, one at 3 ns for neither figure
    columns = peak_columns()
    time = columns["time"]
    columns[side] = np.where(np.abs(time - 1e-9) < 3e-12, 2.1, columns[side])
    columns[side] = np.where(np.abs(time - 3e-9) < 3e-12, 2.5, columns[side])
    write(tmp_path, columns)
    figures = rfmeas.measure("peak", tmp_path, tmp_path)
    assert figures["vds_sw_start_v"] == pytest.approx(2.1, abs=1e-6)
    assert figures["vds_sw_max_v"] == pytest.approx(1.5, abs=1e-6)
    assert figures["vdg_cas_start_v"] == pytest.approx(4.5, abs=0.01)


def test_peak_swapped_supply_sign_fails(tmp_path):
    write(tmp_path, peak_columns(pdc=-0.05))
    with pytest.raises(rfmeas.MeasureError, match="sign"):
        rfmeas.measure("peak", tmp_path, tmp_path)


def test_peak_truncated_run_fails():
    # a run that stopped at 15 ns must not be measured over its last cycles
    case = Path(__file__).parent / "cases" / "peak_truncated"
    with pytest.raises(rfmeas.MeasureError, match="stopped"):
        rfmeas.measure("peak", case, case)


def test_peak_measures_the_cycles_before_24_ns(tmp_path):
    # The run goes on to 26 ns, but the tone stands only in the 16 cycles before 24 ns. It reads
    # 10 dBm there, and a window taken at the end of the run would read far less.
    columns = peak_columns()
    time = np.arange(0, 26e-9 + 1e-15, 2e-12)
    columns = {name: np.resize(values, time.size) for name, values in columns.items()}
    columns["time"] = time
    inside = (time >= 24e-9 - 16 / F0) & (time < 24e-9)
    for name, side in (("voutp", 0.5), ("voutn", -0.5)):
        columns[name] = 1.8 + np.where(inside, tone(time, 1, side) + tone(time, 2, 0.1), 0.0)
    columns["vout"] = columns["voutp"] - columns["voutn"]
    write(tmp_path, columns)
    figures = rfmeas.measure("peak", tmp_path, tmp_path)
    assert figures["pout_dbm"] == pytest.approx(10.0, abs=0.05)
    assert figures["cm2f_v"] == pytest.approx(0.1, abs=0.002)


def test_peak_harmonics_known_answer(tmp_path):
    # 1 V differential with 0.3 V of H2 (-10.46 dBc), 0.02 V of H3 (-33.98 dBc, -23.98 dBm into
    # 50 ohm) and 0.25 V of 2f0 on both sides, against the larger side's 0.55 V (-6.85 dBc)
    write(tmp_path, peak_columns())
    figures = rfmeas.measure("peak", tmp_path, tmp_path)
    assert figures["h2_dbc"] == pytest.approx(20 * math.log10(0.3), abs=0.02)
    assert figures["h3_dbc"] == pytest.approx(20 * math.log10(0.02), abs=0.02)
    assert figures["h3_dbm"] == pytest.approx(10 * math.log10(0.02 ** 2 / 100 / 1e-3), abs=0.02)
    assert figures["cm2f_v"] == pytest.approx(0.25, abs=0.002)
    assert figures["cm2f_dbc"] == pytest.approx(20 * math.log10(0.25 / 0.55), abs=0.02)
    assert "cm2f_load_dbm" not in figures


def test_peak_harmonics_scale_with_their_own_amplitude(tmp_path):
    # twice the H3 and half the common mode: +6 dB and -6 dB, while H2 and the fundamental stay
    write(tmp_path, peak_columns(h3=0.04, common=0.125))
    figures = rfmeas.measure("peak", tmp_path, tmp_path)
    assert figures["h3_dbc"] == pytest.approx(20 * math.log10(0.04), abs=0.02)
    assert figures["h2_dbc"] == pytest.approx(20 * math.log10(0.3), abs=0.02)
    assert figures["cm2f_v"] == pytest.approx(0.125, abs=0.002)
    assert figures["pout_dbm"] == pytest.approx(10.0, abs=0.02)


def test_peak_differential_2f_is_not_common_mode(tmp_path):
    # 0.3 V of differential H2 and only 0.05 V of common mode
    write(tmp_path, peak_columns(common=0.05))
    assert rfmeas.measure("peak", tmp_path, tmp_path)["cm2f_v"] == pytest.approx(0.05, abs=0.002)


@pytest.mark.parametrize("sides", [(0.55, 0.45), (0.45, 0.55)])
def test_peak_common_mode_is_against_the_larger_side_in_either_order(tmp_path, sides):
    write(tmp_path, peak_columns(sides=sides))
    figures = rfmeas.measure("peak", tmp_path, tmp_path)
    assert figures["cm2f_dbc"] == pytest.approx(20 * math.log10(0.25 / 0.55), abs=0.02)


def test_peak_split_prints_the_common_mode_power(tmp_path):
    # 0.25 V on each 25 ohm side is 1.25 mW a side, 2.5 mW or 3.98 dBm in all
    write(tmp_path, peak_columns())
    figures = rfmeas.measure("peak_split", tmp_path, tmp_path)
    assert figures["cm2f_load_dbm"] == pytest.approx(10 * math.log10(2.5), abs=0.02)
    assert figures["pout_dbm"] == pytest.approx(10.0, abs=0.02)


def test_peak_swapped_outputs_fail(tmp_path):
    columns = peak_columns()
    columns["voutp"], columns["voutn"] = columns["voutn"], columns["voutp"]
    write(tmp_path, columns)
    with pytest.raises(rfmeas.MeasureError, match="swapped"):
        rfmeas.measure("peak", tmp_path, tmp_path)


@pytest.mark.parametrize("name", ["voutp", "voutn"])
def test_peak_missing_output_fails(tmp_path, name):
    columns = peak_columns()
    del columns[name]
    write(tmp_path, columns)
    with pytest.raises(rfmeas.MeasureError, match=name):
        rfmeas.measure("peak", tmp_path, tmp_path)


def test_peak_missing_output_exits_non_zero(tmp_path, monkeypatch, capsys):
    columns = peak_columns()
    del columns["voutn"]
    write(tmp_path, columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert rfmeas.main(["rfmeas.py", "peak"]) == 1
    output = capsys.readouterr()
    assert "voutn" in output.err and "h3_dbc" not in output.out


def test_missing_file_fails(tmp_path):
    with pytest.raises(rfmeas.MeasureError, match="no such file"):
        rfmeas.measure("peak", tmp_path, tmp_path)


def test_garbled_line_fails(tmp_path):
    write(tmp_path, peak_columns())
    text = (tmp_path / "rf.txt").read_text().split("\n")
    text[100] = text[100].replace("e", "x", 1)
    (tmp_path / "rf.txt").write_text("\n".join(text))
    with pytest.raises(rfmeas.MeasureError, match="not a number"):
        rfmeas.measure("peak", tmp_path, tmp_path)


def test_short_line_fails(tmp_path):
    write(tmp_path, peak_columns())
    text = (tmp_path / "rf.txt").read_text().split("\n")
    text[50] = " ".join(text[50].split()[:-1])
    (tmp_path / "rf.txt").write_text("\n".join(text))
    with pytest.raises(rfmeas.MeasureError, match="fields"):
        rfmeas.measure("peak", tmp_path, tmp_path)


def test_empty_file_fails(tmp_path):
    (tmp_path / "rf.txt").write_text("\n")
    with pytest.raises(rfmeas.MeasureError, match="empty"):
        rfmeas.measure("peak", tmp_path, tmp_path)


def test_missing_column_fails(tmp_path):
    columns = peak_columns()
    del columns["pin"]
    write(tmp_path, columns)
    with pytest.raises(rfmeas.MeasureError, match="pin"):
        rfmeas.measure("peak", tmp_path, tmp_path)


def schedule(windows, mismatch_windows=None):
    info = {"f_rf_hz": F0, "cycles": 16, "windows": windows}
    if mismatch_windows is not None:
        info["mismatch_windows"] = mismatch_windows
    return info


def staircase(tmp_path, amplitudes, done_at=100e-9, code=45, sat=False, mismatch=0.0):
    """Output amplitude piecewise constant over windows of 10 ns from 110 ns on."""
    time = np.arange(0, 110e-9 + 10e-9 * len(amplitudes), 5e-12)
    envelope = np.zeros_like(time)
    windows = []
    for k, (name, amplitude) in enumerate(amplitudes):
        start = 110e-9 + 10e-9 * k
        envelope[(time >= start) & (time < start + 10e-9)] = amplitude
        windows.append({"name": name, "amplitude": amplitude, "start_ns": (start + 3e-9) * 1e9,
                        "stop_ns": (start + 3e-9 + 16 / F0) * 1e9})
    vdd = 1.8
    clk_phase = np.mod(time, 13.333e-9)
    columns = {
        "time": time,
        "vout": envelope * np.sin(2 * np.pi * F0 * time),
        # supplies take 20 mW plus 100 mW a volt of output, the streams 1 mW a volt
        "pdc": 0.02 + 0.1 * envelope,
        "pin": 1e-3 * envelope,
        "rst_n": np.where(time > 16e-9, vdd, 0.0),
        "done": np.where(time > done_at, vdd, 0.0),
        "cal_sat": np.full_like(time, vdd if sat else 0.0),
        "clk": np.where(clk_phase < 3.333e-9, vdd, 0.0),
        "vdet": 1.0 + 5e6 * time + 0.011 * np.sin(2 * np.pi * F0 * time),
        "vhold": 0.99 + 5e6 * time,
        "mismatch": np.full_like(time, mismatch),
    }
    for bit in range(6):
        columns[f"code{bit}"] = np.full_like(time, vdd if (code >> bit) & 1 else 0.0)
    write(tmp_path, columns)
    return windows


def system_levels(ab_master=0.5, ab_slave=0.5):
    return [("ab_slave", ab_slave), ("ab_master", ab_master), ("a1_master", 1.0),
            ("ab4_slave", 0.15), ("ab16_slave", 0.04)]


def run_system(tmp_path, windows, mismatch_windows=("ab_slave", "ab_master")):
    info = schedule(windows, list(mismatch_windows) if mismatch_windows else None)
    (tmp_path / "system.json").write_text(json.dumps(info))
    return rfmeas.measure("system", tmp_path, tmp_path)


def cut_run(tmp_path, stop):
    """The run in rf.txt as if the transient had stopped at stop."""
    data = rfmeas.read_wrdata(tmp_path / "rf.txt")
    keep = data["time"] <= stop
    write(tmp_path, {name: values[keep] for name, values in data.items()})


def test_system_known_answer(tmp_path):
    windows = staircase(tmp_path, system_levels(ab_master=0.5, ab_slave=0.5 * 10 ** (0.5 / 20)))
    figures = run_system(tmp_path, windows)
    assert figures["ok"] == 1.0
    assert figures["step_db"] == pytest.approx(0.5, abs=0.01)
    assert figures["t_cal_ns"] == pytest.approx(84.0, abs=0.1)
    assert figures["code"] == 45
    # VDET rides 5 mV/ns with 22 mV of RF ripple on it; the ripple must not show
    assert figures["strobe0_vdet_vhold_mv"] == pytest.approx(10.0, abs=0.01)
    assert figures["strobe0_vdet_move_mv"] == pytest.approx(5.0, abs=0.01)


def test_system_step_sign_follows_the_slave(tmp_path):
    windows = staircase(tmp_path, system_levels(ab_master=0.5 * 10 ** (0.5 / 20), ab_slave=0.5))
    assert run_system(tmp_path, windows)["step_db"] == pytest.approx(-0.5, abs=0.01)


def test_system_staircase_that_rises_is_not_ok(tmp_path):
    levels = system_levels()
    levels[-1] = ("ab16_slave", 0.2)
    windows = staircase(tmp_path, levels)
    assert run_system(tmp_path, windows)["ok"] == 0.0


def test_system_saturated_calibration_is_not_ok(tmp_path):
    windows = staircase(tmp_path, system_levels(), code=63, sat=True)
    figures = run_system(tmp_path, windows)
    assert figures["ok"] == 0.0 and figures["cal_sat"] == 1.0


def test_system_without_done_is_not_ok(tmp_path):
    windows = staircase(tmp_path, system_levels(), done_at=1.0)
    figures = run_system(tmp_path, windows)
    assert figures["ok"] == 0.0 and math.isnan(figures["t_cal_ns"])


@pytest.mark.parametrize("ab_master,ab_slave,step", [(0.5, 0.5 * 10 ** (0.3 / 20), 0.3),
                                                      (0.5 * 10 ** (0.3 / 20), 0.5, -0.3)])
def test_system_mismatch_sample_measures_the_step_alone(tmp_path, ab_master, ab_slave, step):
    # the run stops after the master level at A_b, 130 ns here; the later windows are not read
    windows = staircase(tmp_path, system_levels(ab_master, ab_slave), mismatch=1.0)
    cut_run(tmp_path, 130e-9)
    figures = run_system(tmp_path, windows)
    assert figures["step_db"] == pytest.approx(step, abs=0.01)
    assert figures["code"] == 45
    assert "ok" not in figures and "p_a1_master_dbm" not in figures


def test_system_mismatch_sample_that_stops_before_the_master_level_fails(tmp_path):
    windows = staircase(tmp_path, system_levels(), mismatch=1.0)
    cut_run(tmp_path, 125e-9)
    with pytest.raises(rfmeas.MeasureError, match="outside"):
        run_system(tmp_path, windows)


def test_system_corner_run_cut_short_fails(tmp_path):
    # without the mismatch flag every window is measured, so a short run cannot pass as a sample
    windows = staircase(tmp_path, system_levels())
    cut_run(tmp_path, 130e-9)
    with pytest.raises(rfmeas.MeasureError, match="outside"):
        run_system(tmp_path, windows)


def test_system_mismatch_sample_without_its_windows_fails(tmp_path):
    windows = staircase(tmp_path, system_levels(), mismatch=1.0)
    with pytest.raises(rfmeas.MeasureError, match="no mismatch windows"):
        run_system(tmp_path, windows, mismatch_windows=None)


def test_system_without_mismatch_column_fails(tmp_path):
    windows = staircase(tmp_path, system_levels())
    data = rfmeas.read_wrdata(tmp_path / "rf.txt")
    del data["mismatch"]
    write(tmp_path, data)
    with pytest.raises(rfmeas.MeasureError, match="mismatch"):
        run_system(tmp_path, windows)


def test_system_garbled_mismatch_column_fails(tmp_path):
    windows = staircase(tmp_path, system_levels())
    data = rfmeas.read_wrdata(tmp_path / "rf.txt")
    data["mismatch"][::2] = 1.0
    write(tmp_path, data)
    with pytest.raises(rfmeas.MeasureError, match="mismatch column"):
        run_system(tmp_path, windows)


def test_system_missing_schedule_fails(tmp_path):
    staircase(tmp_path, system_levels())
    with pytest.raises(rfmeas.MeasureError, match="schedule"):
        rfmeas.measure("system", tmp_path, tmp_path)


def run_amam(tmp_path, amplitudes):
    windows = staircase(tmp_path, [(f"a{a}", a) for a in amplitudes])
    (tmp_path / "amam.json").write_text(json.dumps(schedule(windows)))
    return rfmeas.measure("amam", tmp_path, tmp_path)


def test_amam_span_and_monotonic(tmp_path):
    # the windows run in any order in time; the figure sorts by amplitude
    figures = run_amam(tmp_path, [0.3, 0.1, 0.01, 1.0])
    assert figures["monotonic"] == 1.0
    assert figures["span_db"] == pytest.approx(40.0, abs=0.02)


def test_amam_efficiency_at_each_level(tmp_path):
    figures = run_amam(tmp_path, [0.3, 1.0])
    # (A^2 / 100 ohm - 1 mW A) / (20 mW + 100 mW A)
    assert figures["p00_pae_pct"] == pytest.approx(100 * (0.09 / 100 - 0.3e-3) / 0.05, rel=0.01)
    assert figures["p01_pae_pct"] == pytest.approx(100 * (1.0 / 100 - 1e-3) / 0.12, rel=0.01)


def test_amam_negative_supply_power_fails(tmp_path):
    windows = staircase(tmp_path, [("a0.3", 0.3), ("a1.0", 1.0)])
    data = rfmeas.read_wrdata(tmp_path / "rf.txt")
    data["pdc"] = -data["pdc"]
    write(tmp_path, data)
    (tmp_path / "amam.json").write_text(json.dumps(schedule(windows)))
    with pytest.raises(rfmeas.MeasureError, match="sign"):
        rfmeas.measure("amam", tmp_path, tmp_path)


@pytest.mark.parametrize("amplitudes", [[0.3, 0.1, 0.2, 1.0], [0.1, 0.3, 0.2, 1.0]])
def test_amam_fold_is_not_monotonic(tmp_path, amplitudes):
    outputs = {0.1: 0.1, 0.2: 0.05, 0.3: 0.3, 1.0: 1.0}
    windows = staircase(tmp_path, [(f"a{a}", outputs[a]) for a in amplitudes])
    for window, a in zip(windows, amplitudes):
        window["amplitude"] = a
    (tmp_path / "amam.json").write_text(json.dumps(schedule(windows)))
    assert rfmeas.measure("amam", tmp_path, tmp_path)["monotonic"] == 0.0


def test_window_outside_the_run_fails(tmp_path):
    windows = staircase(tmp_path, system_levels())
    windows[-1]["start_ns"] += 50
    with pytest.raises(rfmeas.MeasureError, match="outside"):
        run_system(tmp_path, windows)


CLK_PERIOD = 13.3333e-9
FIRST_FALL = 1.05e-9
T_RF = 1 / F0
VDET = {40: 0.93, 52: 1.0, 56: 1.024, 63: 1.06}
TAP = 1.0 / 64


def period_mean_of_decay(t0, tau, strobe):
    """Mean of exp(-(t - t0)/tau) over the RF period before the strobe."""
    return tau / T_RF * (math.exp(-(strobe - T_RF - t0) / tau) - math.exp(-(strobe - t0) / tau))


def settle_run(tmp_path, trials, stop_early=0.0):
    """Trials (code, cycles, tau, kind) from the third falling edge on. VDET, VDAC and VG settle
    exponentially from wherever the previous trial left them; VDET and VG carry RF ripple.
    Returns the expected VDET residual of each trial, that of VG in LSB and VG's settling time."""
    fall = lambda k: FIRST_FALL + k * CLK_PERIOD
    starts, k = [], 3
    for _, cycles, _, _ in trials:
        starts.append(fall(k))
        k += cycles
    t_end = fall(k) - 0.5e-9 - stop_early
    time = np.arange(0, t_end, 4e-12)
    vdd = 1.8
    clk = np.where(np.mod(time - FIRST_FALL, CLK_PERIOD) >= 0.75 * CLK_PERIOD, vdd, 0.0)

    vdet = np.full_like(time, 0.98)
    vdac = np.full_like(time, 0.75)
    vg = np.full_like(time, 0.75)
    vout = np.zeros_like(time)
    expected, expected_vg, vg_settle = {}, {}, {}
    level = {"vdet": 0.98, "vdac": 0.75, "vg": 0.75}
    for (code, cycles, tau, _), start in zip(trials, starts):
        stop = start + cycles * CLK_PERIOD
        inside = time >= start
        final = {"vdet": VDET[code], "vdac": 0.75 + code * TAP, "vg": 0.75 + code * TAP}
        taus = {"vdet": tau, "vdac": 0.3e-9, "vg": 2e-9}
        for name, trace in (("vdet", vdet), ("vdac", vdac), ("vg", vg)):
            trace[inside] = final[name] + (level[name] - final[name]) * np.exp(-(time[inside] - start) / taus[name])
            level[name] = final[name] + (level[name] - final[name]) * math.exp(-(stop - start) / taus[name])
        vout[inside] = 0.5 * 10 ** (0.2 * (code - 52) / 20)
        first, second = stop - CLK_PERIOD - 0.25 * CLK_PERIOD, stop - 0.25 * CLK_PERIOD
        delta = VDET[code] - vdet[np.searchsorted(time, start) - 1]
        expected[code] = -delta * (period_mean_of_decay(start, tau, second) - period_mean_of_decay(start, tau, first))
        step = final["vg"] - vg[np.searchsorted(time, start) - 1]
        expected_vg[code] = -step * (period_mean_of_decay(start, 2e-9, second)
                                     - period_mean_of_decay(start, 2e-9, first)) / TAP
        gain = 2e-9 / T_RF * (math.exp(T_RF / 2e-9) - 1)
        vg_settle[code] = 2e-9 * math.log(abs(step) * gain / (TAP / 2))
    vdet += 0.010 * np.sin(2 * np.pi * F0 * time) + 0.005 * np.cos(4 * np.pi * F0 * time)
    vg += 0.040 * np.sin(2 * np.pi * F0 * time)
    write(tmp_path, {"time": time, "vout": vout * np.sin(2 * np.pi * F0 * time), "clk": clk,
                     "vdet": vdet, "vdac": vdac, "vg": vg})
    info = {"f_rf_hz": F0, "cycles": 16, "v_span_v": 1.0, "lsb_codes": [52, 56],
            "trials": [{"code": code, "kind": kind, "start_ns": start * 1e9,
                        "stop_ns": (start + cycles * CLK_PERIOD) * 1e9}
                       for (code, cycles, _, kind), start in zip(trials, starts)]}
    (tmp_path / "settle.json").write_text(json.dumps(info))
    return expected, expected_vg, vg_settle


def test_settle_known_answer(tmp_path):
    # VDET settles with 3 ns: 0.03 of a step is left at the first strobe, 10 ns after the code,
    # and 0.0004 at the second. Strobing on the falling edges would leave a third of that.
    expected, expected_vg, vg_settle = settle_run(tmp_path, [(52, 3, 3e-9, "search"), (56, 2, 3e-9, "search"),
                                                (40, 2, 3e-9, "search")])
    figures = rfmeas.measure("settle", tmp_path, tmp_path)
    lsb = (VDET[56] - VDET[52]) / 4
    assert figures["lsb_mv"] == pytest.approx(lsb * 1e3, abs=0.01)
    assert figures["db_per_lsb"] == pytest.approx(0.2, abs=0.001)
    assert figures["det_mv_per_db"] == pytest.approx(lsb * 1e3 / 0.2, rel=0.01)
    for code in (52, 56, 40):
        assert figures[f"code{code}_residual_mv"] == pytest.approx(expected[code] * 1e3, abs=0.01)
        assert figures[f"code{code}_residual_lsb"] == pytest.approx(expected[code] / lsb, abs=0.005)
        assert figures[f"code{code}_vg_settle_ns"] == pytest.approx(vg_settle[code] * 1e9, abs=0.05)
        assert figures[f"code{code}_vg_residual_lsb"] == pytest.approx(expected_vg[code], abs=0.002)
    assert abs(expected[56]) > 0.5e-3 and abs(expected_vg[40]) > 0.02
    assert figures["vg_per_code_mv"] == pytest.approx(TAP * 1e3, abs=0.001)
    assert figures["worst_search_residual_mv"] == pytest.approx(abs(expected[40]) * 1e3, abs=0.01)
    assert figures["worst_search_code"] == 40


@pytest.mark.parametrize("order", [[(52, 3, 1e-9), (56, 2, 3e-9), (40, 2, 1e-9)],
                                   [(52, 3, 1e-9), (40, 2, 1e-9), (56, 2, 3e-9)]])
def test_settle_worst_is_the_slow_trial_in_either_order(tmp_path, order):
    trials = [(code, cycles, tau, "search") for code, cycles, tau in order] + [(63, 2, 6e-9, "stress")]
    expected, _, _ = settle_run(tmp_path, trials)
    figures = rfmeas.measure("settle", tmp_path, tmp_path)
    assert figures["worst_search_code"] == 56
    assert figures["worst_search_residual_mv"] == pytest.approx(abs(expected[56]) * 1e3, abs=0.01)
    assert figures["worst_all_code"] == 63
    assert figures["worst_all_residual_mv"] == pytest.approx(abs(expected[63]) * 1e3, abs=0.01)


def test_settle_short_run_fails(tmp_path):
    settle_run(tmp_path, [(52, 3, 3e-9, "search"), (56, 2, 3e-9, "search")], stop_early=8e-9)
    with pytest.raises(rfmeas.MeasureError, match="strobes"):
        rfmeas.measure("settle", tmp_path, tmp_path)


def test_settle_missing_vdet_fails(tmp_path):
    settle_run(tmp_path, [(52, 3, 3e-9, "search"), (56, 2, 3e-9, "search")])
    text = (tmp_path / "rf.txt").read_text().replace("vdet", "vdet_x", 1)
    (tmp_path / "rf.txt").write_text(text)
    with pytest.raises(rfmeas.MeasureError, match="vdet"):
        rfmeas.measure("settle", tmp_path, tmp_path)


def test_settle_without_the_lsb_codes_fails(tmp_path):
    settle_run(tmp_path, [(52, 3, 3e-9, "search"), (40, 2, 3e-9, "search")])
    with pytest.raises(rfmeas.MeasureError, match="LSB"):
        rfmeas.measure("settle", tmp_path, tmp_path)
