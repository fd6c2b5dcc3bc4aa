import copy
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import ofdm, pa, params, replay  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_params.json"


@pytest.fixture(scope="module")
def case():
    return json.loads(CASE.read_text())


@pytest.fixture(scope="module")
def p():
    return params.load(CASE)


@pytest.fixture(scope="module")
def frame():
    return ofdm.make_frame(32, 7)


def delayed(frame, delay_s):
    spectrum = np.fft.fft(frame.waveform)
    f = np.fft.fftfreq(len(spectrum), 1 / frame.rate_hz)
    return np.fft.ifft(spectrum * np.exp(-2j * np.pi * f * delay_s))


# loader

def write(folder, data, name="params.json"):
    path = folder / name
    path.write_text(json.dumps(data))
    return path


def test_case_loads(p):
    assert p.corner == "tt"
    assert p.codes == 64
    assert p.period_ps == pytest.approx(416.667, abs=1e-3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(params.ParameterError, match="no such file"):
        params.load(tmp_path / "absent.json")


def test_garbled_json_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text(CASE.read_text()[:-40])
    with pytest.raises(params.ParameterError, match="not valid JSON"):
        params.load(path)


@pytest.mark.parametrize("group,key", [
    (None, "generator"), (None, "corner"), (None, "buffer"), ("constants", "a_b"),
    ("constants", "code_bits"), ("drv", "pw_out_ps"), ("core_master", "phase_deg"),
    ("core_slave", "vg_v"), ("buffer", "lead_ns"), ("buffer", "slew_up_v_per_ns"),
    ("buffer", "slew_down_v_per_ns"), ("core_master_vg", "vout_v"), ("core_master_vg", "pw_ps"),
    ("detector", "noise_v_rms"), ("comparator", "offset_v"),
])
def test_missing_key_fails(tmp_path, case, group, key):
    data = copy.deepcopy(case)
    del (data[group] if group else data)[key]
    with pytest.raises(params.ParameterError, match=f"missing key .*{key}"):
        params.load(write(tmp_path, data))


@pytest.mark.parametrize("value", ["NaN", "Infinity", "-Infinity"])
def test_non_finite_number_fails(tmp_path, value):
    text = CASE.read_text().replace('"tau_ns": 1.2', f'"tau_ns": {value}')
    assert value in text
    path = tmp_path / "params.json"
    path.write_text(text)
    with pytest.raises(params.ParameterError, match="not finite"):
        params.load(path)


def test_non_finite_table_value_fails(tmp_path, case):
    data = copy.deepcopy(case)
    data["core_slave"]["vout_v"][3] = float("nan")
    with pytest.raises(params.ParameterError, match=r"core_slave.vout_v\[3\].*not finite"):
        params.load(write(tmp_path, data))


def test_text_for_a_number_fails(tmp_path, case):
    data = copy.deepcopy(case)
    data["buffer"]["gain"] = "0.99"
    with pytest.raises(params.ParameterError, match="expected a number"):
        params.load(write(tmp_path, data))


@pytest.mark.parametrize("group,key", [
    ("drv", "pw_out_ps"), ("core_master", "vout_v"), ("core_master", "phase_deg"),
    ("core_slave", "phase_deg"), ("detector", "vdet_v"),
])
def test_unequal_tables_fail(tmp_path, case, group, key):
    data = copy.deepcopy(case)
    data[group][key] = data[group][key][:-1]
    with pytest.raises(params.ParameterError, match=f"{group}.{key} has"):
        params.load(write(tmp_path, data))


@pytest.mark.parametrize("group,key", [
    ("drv", "pw_in_ps"), ("core_master", "pw_ps"), ("core_slave", "vg_v"), ("detector", "vout_v"),
])
def test_non_ascending_abscissa_fails(tmp_path, case, group, key):
    data = copy.deepcopy(case)
    values = data[group][key]
    values[4], values[5] = values[5], values[4]
    with pytest.raises(params.ParameterError, match="not strictly ascending"):
        params.load(write(tmp_path, data))
    values[4] = values[5]
    with pytest.raises(params.ParameterError, match="not strictly ascending"):
        params.load(write(tmp_path, data))


@pytest.mark.parametrize("group,key", [
    ("core_master", "vout_v"), ("core_slave", "vout_v"), ("detector", "vout_v"),
])
@pytest.mark.parametrize("value", [0.0, -0.1])
def test_non_positive_amplitude_fails(tmp_path, case, group, key, value):
    data = copy.deepcopy(case)
    data[group][key][0] = value
    with pytest.raises(params.ParameterError, match=f"{group}.{key} has a value at or below zero"):
        params.load(write(tmp_path, data))


@pytest.mark.parametrize("change,message", [
    (lambda grid: grid["vout_v"][1].append(1.3), "must have a row of 2 values"),
    (lambda grid: grid["phase_deg"].pop(), "must have a row of 2 values"),
    (lambda grid: grid["vout_v"].__setitem__(0, 0.4), "expected a list"),
    (lambda grid: grid["vout_v"][2].__setitem__(1, "1.2"), "expected a number"),
    (lambda grid: grid["vout_v"][0].__setitem__(0, 0.0), "at or below zero"),
    (lambda grid: grid["vg_v"].reverse(), "not strictly ascending"),
    (lambda grid: grid["vg_v"].__setitem__(2, 2.45), "below constants.vrefh_v"),
])
def test_garbled_master_grid_fails(tmp_path, case, change, message):
    data = copy.deepcopy(case)
    change(data["core_master_vg"])
    with pytest.raises(params.ParameterError, match=message):
        params.load(write(tmp_path, data))


def test_cli_fails_with_a_message(tmp_path, case):
    data = copy.deepcopy(case)
    del data["detector"]["vdet_v"]
    for path in (tmp_path / "absent.json", write(tmp_path, data)):
        run = subprocess.run([sys.executable, "-m", "model", str(path)], cwd=ROOT,
                             capture_output=True, text=True)
        assert run.returncode != 0
        assert "model:" in run.stderr and str(path) in run.stderr
        assert " = " not in run.stdout


# static curves

def test_master_width_and_table(p):
    # A = 1 sends T/2 into drv; the drv table is then read at 208.33 ps
    width = float(pa.core_width_ps(p, 1.0))
    expected = np.interp(p.period_ps / 2, p.drv_in_ps, p.drv_out_ps)
    assert width == pytest.approx(expected, abs=1e-9)
    assert float(pa.core_width_ps(p, 0.5)) == pytest.approx(
        np.interp(p.period_ps / 4, p.drv_in_ps, p.drv_out_ps), abs=1e-9)


def test_tables_interpolate_in_db_and_phase_linearly(p):
    q = p.but(slave_vg_v=np.array([1.0, 2.0]), slave_vout_v=np.array([0.1, 1.0]),
              slave_phase_deg=np.array([10.0, 30.0]))
    vout, phase = pa.slave_at_vg(q, 1.5)
    assert float(vout) == pytest.approx(math.sqrt(0.1), rel=1e-9)
    assert float(phase) == pytest.approx(20.0, abs=1e-9)


def test_slave_gate_voltage(p):
    # VB + gain (code/64) (A/A_b) V_SPAN + offset, and VENV held from A_b up
    assert float(pa.tap_vg(p, pa.venv_over_vb(p, 0.25), 32)) == pytest.approx(
        0.75 + 0.99 * 0.5 * 0.5 - 0.005, abs=1e-12)
    assert float(pa.tap_vg(p, pa.venv_over_vb(p, 0.9), 64)) == pytest.approx(
        0.75 + 0.99 - 0.005, abs=1e-12)


def test_static_picks_the_mode_at_the_boundary(p):
    code = 40
    below, above = 0.5 - 1e-9, 0.5
    slave = float(pa.slave(p, 0.5, code)[0])
    master = float(pa.master(p, 0.5)[0])
    assert abs(pa.static(p, below, code)) == pytest.approx(slave, rel=1e-6)
    assert abs(pa.static(p, above, code)) == pytest.approx(master, rel=1e-12)


def test_amam_power(p):
    # 1 V peak differential into 50 ohm is 10 mW
    assert float(pa.power_dbm(1.0, 50.0)) == pytest.approx(10.0, abs=1e-9)
    amplitudes = [1.0, 0.7, 0.3, 0.05]
    dbm = pa.amam_dbm(p, amplitudes, 47)
    volts = np.abs(pa.static(p, amplitudes, 47))
    assert dbm == pytest.approx(10 * np.log10(volts ** 2 / 100 / 1e-3), abs=1e-9)


# master mode while VG slews

@pytest.mark.parametrize("row", [0, 1, 2])
@pytest.mark.parametrize("column", [0, 1])
def test_master_grid_reproduces_its_points(p, row, column):
    width, vg = p.grid_pw_ps[column], p.grid_vg_v[row]
    gain_db, shift_deg = pa.grid_ratio(p, width, vg)
    top = pa.interp_db(width, p.master_pw_ps, p.master_vout_v)
    top_phase = np.interp(width, p.master_pw_ps, p.master_phase_deg)
    assert float(top * 10 ** (gain_db / 20)) == pytest.approx(p.grid_vout_v[row, column], rel=1e-9)
    assert float(top_phase + shift_deg) == pytest.approx(p.grid_phase_deg[row, column], abs=1e-9)


def test_master_grid_meets_the_master_table_at_vrefh(p):
    for a in (0.5, 0.77, 1.0):
        vout, phase = pa.master_at_vg(p, a, [p.vrefh_v, p.vrefh_v + 0.1])
        assert vout == pytest.approx([float(pa.master(p, a)[0])] * 2, rel=1e-12)
        assert phase == pytest.approx([float(pa.master(p, a)[1])] * 2, abs=1e-12)


def test_master_grid_is_linear_in_vg_and_width(p):
    # halfway between the rows at 1.1 and 1.45 V and between the two widths, in dB and degrees
    gain, shift = [], []
    for width in p.grid_pw_ps:
        top = pa.interp_db(width, p.master_pw_ps, p.master_vout_v)
        top_phase = np.interp(width, p.master_pw_ps, p.master_phase_deg)
        gain.append(np.mean(20 * np.log10(p.grid_vout_v[:2, list(p.grid_pw_ps).index(width)] / top)))
        shift.append(np.mean(p.grid_phase_deg[:2, list(p.grid_pw_ps).index(width)] - top_phase))
    gain_db, shift_deg = pa.grid_ratio(p, np.mean(p.grid_pw_ps), 1.275)
    assert float(gain_db) == pytest.approx(np.mean(gain), abs=1e-9)
    assert float(shift_deg) == pytest.approx(np.mean(shift), abs=1e-9)
    # held at the end columns outside the widths
    assert pa.grid_ratio(p, 80.0, 1.275)[0] == pytest.approx(gain[0], abs=1e-9)
    assert pa.grid_ratio(p, 260.0, 1.275)[0] == pytest.approx(gain[1], abs=1e-9)


def test_master_grid_follows_the_slave_slope_below_its_lowest_row(p):
    width = p.grid_pw_ps[1]
    lowest = float(pa.grid_ratio(p, width, 1.1)[0])
    below = float(pa.grid_ratio(p, width, 0.9)[0])
    slope = 20 * math.log10(float(pa.slave_at_vg(p, 0.9)[0]) / float(pa.slave_at_vg(p, 1.1)[0]))
    assert below == pytest.approx(lowest + slope, abs=1e-9)
    assert float(pa.grid_ratio(p, width, 0.9)[1]) == pytest.approx(float(pa.grid_ratio(p, width, 1.1)[1]))


# correction onto the transistors

# eight amplitudes as in the model bench, six of them in slave mode
AMPLITUDES = [0.02, 0.035, 0.0612, 0.1069, 0.187, 0.327, 0.5719, 1.0]


def transistor_points(p, code):
    """Levels and phases that differ from the model by a known gain and phase at each amplitude."""
    gain = np.array([0.8, -0.4, 0.3, -0.2, 0.5, -0.6, 0.25, -0.1])
    shift = np.array([12.0, -5.0, 3.0, 0.0, -7.0, 9.0, 2.0, 0.0])
    model = pa.static(p, AMPLITUDES, code)
    dbm = pa.power_dbm(np.abs(model), p.r_load_ohm) + gain
    # an absolute rotation of the whole run must drop out
    phase = np.degrees(np.angle(model)) + shift + 123.0
    return dbm, phase, gain, shift


@pytest.mark.parametrize("order", [list(range(8)), list(range(8))[::-1], [3, 7, 0, 5, 1, 6, 2, 4]])
def test_correction_reproduces_the_transistor_points(p, order):
    code = 45
    dbm, phase, gain, shift = transistor_points(p, code)
    take = lambda values: [values[k] for k in order]
    correction = pa.correction(p, code, take(AMPLITUDES), take(dbm), take(phase))
    assert correction.gain_db == pytest.approx(gain, abs=1e-9)
    assert correction.shift_deg == pytest.approx(shift, abs=1e-9)
    corrected = pa.static(p, AMPLITUDES, code, correction)
    assert pa.power_dbm(np.abs(corrected), p.r_load_ohm) == pytest.approx(dbm, abs=1e-9)
    relative = np.degrees(np.angle(corrected / corrected[-1]))
    assert relative == pytest.approx(phase - phase[-1], abs=1e-9)


def test_correction_is_linear_in_log_amplitude_and_flat_outside_each_mode(p):
    code = 45
    dbm, phase, gain, shift = transistor_points(p, code)
    correction = pa.correction(p, code, AMPLITUDES, dbm, phase)
    between = math.sqrt(0.187 * 0.327)
    factor = pa.correction_factor(p, correction, [0.01, between, 0.45, 0.5, 0.55, 1.2])
    gain_db = 20 * np.log10(np.abs(factor))
    assert gain_db == pytest.approx([0.8, (0.5 - 0.6) / 2, -0.6, 0.25, 0.25, -0.1], abs=1e-9)
    assert np.degrees(np.angle(factor)) == pytest.approx([12.0, 1.0, 9.0, 2.0, 2.0, 0.0], abs=1e-9)
    scalar = pa.correction_factor(p, correction, 0.45)
    assert np.shape(scalar) == () and complex(scalar) == pytest.approx(complex(factor[2]))


@pytest.mark.parametrize("spoil", ["nan_level", "short_phase", "no_master", "repeated", "zero"])
def test_garbled_transistor_points_fail(p, spoil):
    code = 45
    amplitudes = list(AMPLITUDES)
    dbm, phase, _, _ = transistor_points(p, code)
    dbm, phase = list(dbm), list(phase)
    if spoil == "nan_level":
        dbm[3] = float("nan")
    elif spoil == "short_phase":
        phase = phase[:-1]
    elif spoil == "repeated":
        amplitudes[2] = amplitudes[3]
    elif spoil == "zero":
        amplitudes[0] = 0.0
    with pytest.raises(ValueError):
        if spoil == "no_master":
            correction = pa.correction(p, code, amplitudes[:6], dbm[:6], phase[:6])
            pa.correction_factor(p, correction, [0.3, 0.8])
        else:
            pa.correction(p, code, amplitudes, dbm, phase)


def test_dynamic_carries_the_correction(p):
    code = 45
    dbm, phase, _, _ = transistor_points(p, code)
    correction = pa.correction(p, code, AMPLITUDES, dbm, phase)
    for a in (0.187, 0.5719):
        x = np.full(400, a * np.exp(0.7j))
        out = pa.dynamic(p, x, 200e6, code, correction=correction)
        expected = pa.static(p, a, code, correction) * np.exp(0.7j)
        assert np.max(np.abs(out - expected)) < 1e-6


# calibration search

def linear_crossing(case, offset_v=0.0, noise_v=0.0):
    """Slave output 0.5 + 0.01 code V on the grid, master 0.905 V at A_b: crossing at 40.5."""
    data = copy.deepcopy(case)
    data["buffer"].update(vb_v=0.75, gain=1.0, offset_v=0.0)
    data["constants"]["v_span_v"] = 1.0
    steps = np.arange(65)
    data["core_slave"] = {"vg_v": list(0.75 + steps / 64), "vout_v": list(0.5 + 0.01 * steps),
                          "phase_deg": [0.0] * 65}
    data["drv"] = {"pw_in_ps": [10.0, 500.0], "pw_out_ps": [10.0, 500.0]}
    data["core_master"] = {"pw_ps": [10.0, 500.0], "vout_v": [0.905, 0.905],
                           "phase_deg": [0.0, 0.0]}
    levels = np.geomspace(0.1, 3.0, 400)
    data["detector"] = {"vout_v": list(levels), "vdet_v": list(levels), "noise_v_rms": noise_v}
    data["comparator"]["offset_v"] = offset_v
    return params.from_dict(data)


def test_search_finds_the_code_below_the_crossing(case):
    q = linear_crossing(case)
    assert pa.search(q) == 40
    assert pa.step_db(q, 40) == pytest.approx(20 * math.log10(0.9 / 0.905), abs=1e-6)


@pytest.mark.parametrize("offset_v,code", [(0.02, 38), (-0.02, 42), (0.0051, 39), (-0.0049, 40)])
def test_search_moves_with_the_comparator_offset(case, offset_v, code):
    # 10 mV a code on a unit detector, and a positive offset reads the slave as stronger
    assert pa.search(linear_crossing(case, offset_v)) == code


def test_search_on_the_case(p):
    code = pa.search(p)
    assert pa.step_db(p, code) <= 0 < pa.step_db(p, code + 1)


def test_noise_spreads_the_code_about_the_crossing(case):
    quiet = pa.calibration(linear_crossing(case), runs=200)
    assert np.all(quiet["codes"] == 40)
    assert quiet["step_worst_db"] == pytest.approx(quiet["step_db"])
    noisy = pa.calibration(linear_crossing(case, noise_v=0.004), runs=400)
    assert 39.5 < noisy["code_mean"] < 40.8
    assert 0.2 < noisy["codes"].std() < 1.2
    assert abs(noisy["step_worst_db"]) >= abs(noisy["step_mean_db"])


# buffer and dynamic PA

def test_buffer_small_step_is_dead_time_and_lag(p):
    dt = 0.005
    source = np.full(20000, 1.0)
    source[10000:] = 1.01
    vg = pa.buffer_response(p, source, dt)
    start = 10000 + p.dead_ns / dt
    assert vg[int(start) - 2] == pytest.approx(1.0, abs=1e-6)
    at_tau = np.interp(start + p.tau_ns / dt, np.arange(len(vg)), vg)
    assert (at_tau - 1.0) / 0.01 == pytest.approx(1 - math.exp(-1), abs=0.01)


@pytest.mark.parametrize("low,high", [(1.0, 2.45), (2.45, 1.0)])
def test_buffer_large_steps_slew_at_their_own_rates(p, low, high):
    # 0.3 V/ns up and 0.22 V/ns down in the case; a swapped pair misses by 36 %
    dt = 0.005
    source = np.full(40000, low)
    source[10000:] = high
    vg = pa.buffer_response(p, source, dt)
    start = 10000 + p.dead_ns / dt
    rate = (vg[int(start + 2.0 / dt)] - vg[int(start + 1.0 / dt)]) / 1.0
    expected = p.slew_up_v_per_ns if high > low else -p.slew_down_v_per_ns
    assert rate == pytest.approx(expected, rel=0.01)
    assert vg[-1] == pytest.approx(high, abs=1e-4)


@pytest.mark.parametrize("rise,fall", [(0.08, 0.03), (0.03, 0.08)])
def test_lag_matches_the_sample_by_sample_recursion(rise, fall):
    rng = np.random.default_rng(3)
    values = np.repeat(rng.uniform(0.7, 2.45, 300), rng.integers(1, 60, 300))
    alpha, state = 0.19, 1.2
    out = pa.lag(values, alpha, rise, fall, state)
    expected = []
    for target in values:
        state += max(-fall, min(rise, alpha * (target - state)))
        expected.append(state)
    assert np.max(np.abs(out - np.array(expected))) < 1e-9
    assert np.max(np.diff(out)) == pytest.approx(rise, rel=1e-9)
    assert np.min(np.diff(out)) == pytest.approx(-fall, rel=1e-9)


@pytest.mark.parametrize("a", [0.3, 0.8])
def test_dynamic_settles_to_the_static_curve(p, a):
    x = np.full(400, a * np.exp(0.7j))
    out = pa.dynamic(p, x, 200e6, 47)
    expected = pa.static(p, a, 47) * np.exp(0.7j)
    assert np.max(np.abs(out - expected)) < 1e-6


def envelope_delay_ns(p, lead):
    """Delay of the output envelope against the static curve, for a 5 MHz slave-mode envelope."""
    rate = 200e6
    t = np.arange(400) / rate
    a = 0.25 + 0.1 * np.sin(2 * np.pi * 5e6 * t)
    out = np.log(np.abs(pa.dynamic(p, a.astype(complex), rate, 47, lead=lead)))
    ideal = np.log(np.abs(pa.static(p, a, 47)))
    bin_ = 10
    shift = np.angle(np.fft.fft(ideal)[bin_] / np.fft.fft(out)[bin_])
    return shift / (2 * np.pi * 5e6) * 1e9


def test_lead_aligns_the_envelope(p):
    # VENV to VG of a delay plus a lag at 5 MHz, and the lead that cancels it
    omega = 2 * math.pi * 5e6
    expected = p.dead_ns + math.atan(omega * p.tau_ns * 1e-9) / omega * 1e9
    assert envelope_delay_ns(p, lead=False) == pytest.approx(expected, abs=0.03)
    assert envelope_delay_ns(p, lead=True) == pytest.approx(expected - p.lead_ns, abs=0.03)


def test_mode_change_is_limited_by_the_slewing_cascode(p):
    # one sample a cycle, so the model runs without resampling; the sampled step is taken at
    # its middle, and a slow slew keeps that half-sample convention inside the tolerance. The
    # lead is off, since a led VENV would reach its top before the mode changes
    q = p.but(slew_up_v_per_ns=0.1)
    count = 2400
    a = np.full(count, 0.3)
    a[1200:] = 0.8
    out = np.abs(pa.dynamic(q, a.astype(complex), q.f_rf_hz, 47, lead=False))
    dt = 1e9 / q.f_rf_hz
    tap = float(pa.tap_vg(q, pa.venv_over_vb(q, 0.3), 47))
    master = float(pa.master(q, 0.8)[0])
    assert out[1199] == pytest.approx(float(pa.slave(q, 0.3, 47)[0]), rel=1e-6)
    for ns in (1.0, 3.0, 6.0):
        index = 1200 + int(round((q.dead_ns + ns) / dt))
        vg = tap + q.slew_up_v_per_ns * ((index - 1199.5) * dt - q.dead_ns)
        expected = float(pa.master_at_vg(q, 0.8, vg)[0])
        assert expected < 0.95 * master
        assert out[index] == pytest.approx(expected, rel=0.03)
    assert out[1200 + int(40 / dt)] == pytest.approx(master, rel=1e-4)


# OFDM

def test_framelayout(frame):
    assert frame.symbols.shape == (32, 52)
    assert np.mean(np.abs(frame.waveform) ** 2) == pytest.approx(1.0, rel=1e-9)
    assert len(frame.waveform) == 32 * 80 * 10
    spectrum = np.abs(np.fft.fft(frame.waveform)) ** 2
    f = np.fft.fftfreq(len(spectrum), 1 / frame.rate_hz)
    assert np.sum(spectrum[np.abs(f) > 11.5e6]) < 1e-20 * np.sum(spectrum)


def test_ideal_pa_has_no_evm(frame):
    assert ofdm.evm_pct(frame, frame.waveform) < 0.1
    assert ofdm.evm_pct(frame, 0.3 * np.exp(1j) * frame.waveform) < 0.1


def test_added_signal_gives_its_evm(frame):
    other = ofdm.make_frame(32, 8).waveform
    assert ofdm.evm_pct(frame, frame.waveform + 0.03 * other) == pytest.approx(3.0, rel=0.02)


@pytest.mark.parametrize("c", [0.01, 0.02])
def test_cubic_compression_gives_its_evm(frame, c):
    # y = x (1 - c |x|^2) on a near-Gaussian x of unit power: the gain is 1 - 2c and the
    # uncorrelated part has 2c^2 of power, two thirds of it on the used subcarriers
    expected = 100 * (2 / math.sqrt(3)) * c / (1 - 2 * c)
    out = frame.waveform * (1 - c * np.abs(frame.waveform) ** 2)
    assert ofdm.evm_pct(frame, out) == pytest.approx(expected, rel=0.05)


@pytest.mark.parametrize("delay_ns", [1.3, -2.2, 12.7, -0.4])
def test_alignment_finds_a_known_delay(frame, delay_ns):
    result = ofdm.align(frame, 0.8 * delayed(frame, delay_ns * 1e-9))
    assert result["delay_s"] * 1e9 == pytest.approx(delay_ns, abs=0.005)
    assert result["evm"] < 1e-3


def test_predistorter_inverts_a_known_curve():
    curve = lambda a: 1.5 * np.tanh(2 * a) / np.tanh(2) * np.exp(0.3j * a ** 2)
    lut = ofdm.predistorter(curve)
    assert lut.gain_v == pytest.approx(1.5)
    r = np.linspace(0.02, 1.0, 500) * np.exp(0.4j)
    drive = lut(r)
    out = curve(np.abs(drive)) * np.exp(1j * np.angle(drive))
    assert np.abs(out) == pytest.approx(1.5 * np.abs(r), rel=2e-3)
    assert np.max(np.abs(np.angle(out / r))) < np.radians(0.2)


def test_predistorter_skips_a_falling_stretch():
    curve = lambda a: np.where(a < 0.5, 1.2 * a, 1.2 * a - 0.1) + 0j
    lut = ofdm.predistorter(curve)
    assert np.all(np.diff(lut.level) > 0)
    assert float(lut(np.array([0.45 / 1.1]))[0].real) == pytest.approx(0.375, abs=0.01)


# replay

@pytest.fixture(scope="module")
def short_replay(p):
    return replay.Replay(p, pa.search(p), symbols=24)


def test_replay_power_is_the_mean_square_over_twice_the_load(short_replay, monkeypatch):
    monkeypatch.setattr(pa, "dynamic", lambda *args, **kwargs: np.full(19200, 1.0 + 0j))
    monkeypatch.setattr(ofdm, "evm_pct", lambda *args: 0.0)
    assert short_replay.point()["pavg_dbm"] == pytest.approx(10.0, abs=1e-9)


def test_replay_ranks_predistortion_and_lead(short_replay):
    with_pd = short_replay.point()["evm_pct"]
    assert with_pd < 2.0
    assert short_replay.point(predistort=False)["evm_pct"] > 2 * with_pd
    assert short_replay.point(lead=False)["evm_pct"] > 1.5 * with_pd


@pytest.mark.parametrize("evm", [[1.2, 2.5, 1.9], [1.9, 2.5, 1.2], [2.5, 1.2, 1.9], [1.2, 1.9, 2.5]])
def test_worst_of_three_codes(evm):
    points = {c: {"evm_pct": value, "pavg_dbm": 10.0 + k} for k, (c, value) in enumerate(zip((43, 44, 45), evm))}
    code, point = replay.worst(points)
    assert point["evm_pct"] == 2.5
    assert code == (43, 44, 45)[evm.index(2.5)]
    assert point["pavg_dbm"] == 10.0 + evm.index(2.5)


def test_neighbour_codes_stay_in_range(p):
    assert replay.neighbour_codes(p, 44) == [43, 44, 45]
    assert replay.neighbour_codes(p, 0) == [0, 1]
    assert replay.neighbour_codes(p, 63) == [62, 63]


def test_on_transistors_plays_each_code_through_one_table(p, monkeypatch):
    made = []

    class Recorder(replay.Replay):
        def __init__(self, p, code, symbols, seed, table_code, correction):
            made.append((code, table_code, correction))
            self.code = code

        def point(self):
            return {"evm_pct": {43: 2.0, 44: 1.5, 45: 2.7}[self.code], "pavg_dbm": self.code / 10}

        def pavg_at_evm(self):
            return {43: 7.0, 44: 7.5, 45: 6.8}[self.code]

    monkeypatch.setattr(replay, "Replay", Recorder)
    result = replay.on_transistors(p, 47, 44, "correction")
    assert made == [(43, 47, "correction"), (44, 47, "correction"), (45, 47, "correction")]
    assert (result["code"], result["evm_pct"], result["pavg_dbm"]) == (45, 2.7, 4.5)
    assert result["pavg_evm5_dbm"] == 6.8


def test_table_from_another_code_costs_evm(p):
    code = pa.search(p)
    own = replay.Replay(p, code, symbols=24).point()["evm_pct"]
    lower = replay.Replay(p, code - 1, symbols=24, table_code=code).point()["evm_pct"]
    assert lower > own + 0.1


def test_cli_prints_every_figure():
    run = subprocess.run([sys.executable, "-m", "model", str(CASE), "--symbols", "16"], cwd=ROOT,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    for name in ("evm_ideal_table_pct", "evm_lsb_pct", "evm_no_pd_pct", "evm_no_lead_pct",
                 "pavg_evm5_ideal_table_dbm", "model_code",
                 "model_step_db", "model_step_worst_db"):
        assert math.isfinite(float(figures[name]))
    assert int(figures["model_code"]) == pa.search(params.load(CASE))
