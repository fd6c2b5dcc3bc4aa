"""Static and dynamic behaviour of huncasc from its block tables, and the calibration search."""
import math
from dataclasses import dataclass

import numpy as np

MONTE_CARLO_RUNS = 2000
MONTE_CARLO_SEED = 20240
CHUNK = 1024


def interp_db(x, grid, amplitude):
    """Amplitude table read in dB. Outside the grid the end value is held, as for phase."""
    return np.exp(np.interp(x, grid, np.log(amplitude)))


def power_dbm(vout, r_load_ohm):
    return 10 * np.log10(np.asarray(vout) ** 2 / (2 * r_load_ohm) / 1e-3)


# master mode

def core_width_ps(p, a):
    return np.interp(np.asarray(a, dtype=float) * p.period_ps / 2, p.drv_in_ps, p.drv_out_ps)


def master(p, a):
    """(vout_v, phase_deg) of the master mode at amplitude a, VG at VREFH."""
    width = core_width_ps(p, a)
    return (interp_db(width, p.master_pw_ps, p.master_vout_v),
            np.interp(width, p.master_pw_ps, p.master_phase_deg))


def master_at_vg(p, a, vg):
    """(vout_v, phase_deg) of the master mode at amplitude a with VG at vg, as while VG slews up."""
    width = core_width_ps(p, a)
    vout, phase = master(p, a)
    gain_db, shift_deg = grid_ratio(p, width, vg)
    return vout * 10 ** (gain_db / 20), phase + shift_deg


def grid_ratio(p, width, vg):
    """Output of the core_master_vg grid over core_master at the same width, in dB and degrees.

    VREFH adds a row of 0 dB and 0 degrees. Each width column is linear in VG up to that row and
    the columns are linear in width, held at the end columns outside. Below the lowest row the
    gain follows the slave curve's slope, the only table that reaches down there, and the phase
    is held.
    """
    vg = np.minimum(np.asarray(vg, dtype=float), p.vrefh_v)
    rows = np.append(p.grid_vg_v, p.vrefh_v)
    top_vout = interp_db(p.grid_pw_ps, p.master_pw_ps, p.master_vout_v)
    top_phase = np.interp(p.grid_pw_ps, p.master_pw_ps, p.master_phase_deg)
    gain = np.vstack([20 * np.log10(p.grid_vout_v / top_vout), np.zeros(len(p.grid_pw_ps))])
    shift = np.vstack([wrap_deg(p.grid_phase_deg - top_phase), np.zeros(len(p.grid_pw_ps))])

    lowest = p.grid_vg_v[0]
    below_db = 20 * np.log10(slave_at_vg(p, np.minimum(vg, lowest))[0] / slave_at_vg(p, lowest)[0])
    gain_db = below_db + across_width(p, width, [np.interp(vg, rows, column) for column in gain.T])
    shift_deg = across_width(p, width, [np.interp(vg, rows, column) for column in shift.T])
    return gain_db, shift_deg


def across_width(p, width, columns):
    """Linear interpolation between the grid's width columns, held at the ends."""
    width = np.asarray(width, dtype=float)
    hats = np.eye(len(p.grid_pw_ps))
    return sum(np.interp(width, p.grid_pw_ps, hat) * column for hat, column in zip(hats, columns))


def wrap_deg(phase):
    return (np.asarray(phase, dtype=float) + 180.0) % 360.0 - 180.0


# slave mode

def venv_over_vb(p, a):
    return np.minimum(np.asarray(a, dtype=float) / p.a_b, 1.0) * p.v_span_v


def tap_vg(p, venv_minus_vb, code):
    """VG that the buffer settles to from the tap at this code."""
    return p.vb_v + p.buffer_gain * (code / p.codes) * venv_minus_vb + p.buffer_offset_v


def slave_at_vg(p, vg):
    return (interp_db(vg, p.slave_vg_v, p.slave_vout_v),
            np.interp(vg, p.slave_vg_v, p.slave_phase_deg))


def slave(p, a, code):
    """(vout_v, phase_deg) of the slave mode at amplitude a (VENV held above A_b)."""
    return slave_at_vg(p, tap_vg(p, venv_over_vb(p, a), code))


# both modes

def static(p, a, code, correction=None):
    """Complex output (volts peak, table phase) of the settled PA at amplitude a.

    With a correction, the output is taken onto the transistor run's AM-AM and AM-PM.
    """
    a = np.asarray(a, dtype=float)
    vout_m, phase_m = master(p, a)
    vout_s, phase_s = slave(p, a, code)
    in_master = a >= p.a_b
    vout = np.where(in_master, vout_m, vout_s)
    phase = np.where(in_master, phase_m, phase_s)
    out = vout * np.exp(1j * np.radians(phase))
    return out if correction is None else out * correction_factor(p, correction, a)


def amam_dbm(p, amplitudes, code):
    """Settled output power in dBm at each amplitude, for comparison with transistor runs."""
    return power_dbm(np.abs(static(p, amplitudes, code)), p.r_load_ohm)


def ampm_deg(p, amplitudes, code):
    return np.degrees(np.angle(static(p, amplitudes, code)))


# correction onto the transistors

@dataclass(frozen=True)
class Correction:
    """Transistor output over the model's at a few amplitudes, in dB and degrees."""
    amplitude: np.ndarray
    gain_db: np.ndarray
    shift_deg: np.ndarray


def correction(p, code, amplitudes, dbm, phase_deg):
    """Correction that takes the model at code onto transistor levels (dBm) and phases (degrees).

    Both phases are taken against their own value at the highest amplitude, so that the
    transistor run's absolute phase drops out.
    """
    points = [np.asarray(values, dtype=float) for values in (amplitudes, dbm, phase_deg)]
    if len({len(values) for values in points}) != 1:
        raise ValueError("amplitudes, levels and phases of the transistor run differ in length")
    if not all(np.all(np.isfinite(values)) for values in points):
        raise ValueError("a transistor level, phase or amplitude is not a number")
    order = np.argsort(points[0])
    a, measured_dbm, measured_deg = (values[order] for values in points)
    if a[0] <= 0 or np.any(np.diff(a) <= 0):
        raise ValueError("transistor amplitudes must be positive and distinct")

    model = static(p, a, code)
    model_deg = np.degrees(np.angle(model))
    return Correction(a, measured_dbm - power_dbm(np.abs(model), p.r_load_ohm),
                      wrap_deg(measured_deg - measured_deg[-1] - model_deg + model_deg[-1]))


def correction_factor(p, correction, a):
    """Complex factor of the correction at amplitude a.

    Each mode takes only its own points: linear in log A between them, held at the end values
    outside. The two modes can then meet at A_b with the step that the transistors show there.
    """
    shape = np.shape(a)
    a = np.atleast_1d(np.asarray(a, dtype=float))
    gain_db = np.zeros_like(a)
    shift_deg = np.zeros_like(a)
    for in_master in (False, True):
        points = (correction.amplitude >= p.a_b) == in_master
        if not np.any(points):
            raise ValueError(f"the correction has no point in {'master' if in_master else 'slave'} mode")
        inside = (a >= p.a_b) == in_master
        x = np.log(np.maximum(a[inside], 1e-12))
        xp = np.log(correction.amplitude[points])
        gain_db[inside] = np.interp(x, xp, correction.gain_db[points])
        shift_deg[inside] = np.interp(x, xp, correction.shift_deg[points])
    return (10 ** (gain_db / 20) * np.exp(1j * np.radians(shift_deg))).reshape(shape)


# calibration

def detector(p, vout):
    return np.interp(np.log(vout), np.log(p.det_vout_v), p.det_vdet_v)


def step_db(p, code):
    """Output step from master to slave at A_b after calibration to this code."""
    return 20 * math.log10(float(slave(p, p.a_b, code)[0]) / float(master(p, p.a_b)[0]))


def search(p, rng=None):
    """Successive approximation over the code bits at A_b; rng adds detector noise when given.

    The detector noise is the .noise estimate of the detector: it adds once to VHOLD when the
    hold opens and afresh to VDET at every strobe.
    """
    noise = p.det_noise_v_rms if rng is not None else 0.0
    draw = (lambda: noise * rng.standard_normal()) if noise > 0 else (lambda: 0.0)
    vhold = float(detector(p, master(p, p.a_b)[0])) + draw()

    code = 0
    for bit in reversed(range(p.code_bits)):
        trial = code | (1 << bit)
        vdet = float(detector(p, slave(p, p.a_b, trial)[0])) + draw()
        slave_too_strong = vdet - vhold + p.cmp_offset_v > 0
        code = trial & ~(1 << bit) if slave_too_strong else trial
    return code


def calibration(p, runs=MONTE_CARLO_RUNS, seed=MONTE_CARLO_SEED):
    """Found code and boundary step without noise, and over a fixed-seed run with noise.

    The comparator offset is the corner's value in every run, so the spread comes from the
    detector noise alone. The figures are estimates of the model, not of the transistors.
    """
    code = search(p)
    rng = np.random.default_rng(seed)
    codes = np.array([search(p, rng) for _ in range(runs)])
    steps = np.array([step_db(p, c) for c in range(p.codes)])[codes]
    worst = steps[np.argmax(np.abs(steps))]
    return {
        "code": code,
        "step_db": step_db(p, code),
        "codes": codes,
        "steps_db": steps,
        "code_mean": float(codes.mean()),
        "step_mean_db": float(steps.mean()),
        "step_worst_db": float(worst),
    }


# dynamic

def buffer_response(p, source, dt_ns, warmup_ns=200.0):
    """VG from a cyclic buffer input: dead time, then a first-order lag whose rate is slew-limited.

    The lag starts from the end of the record (warmup_ns of it run first), so VG is cyclic too.
    """
    # half a step more, so that each step holds the input of its middle rather than its end
    delayed = delay(source, p.dead_ns / dt_ns + 0.5)
    alpha = 1.0 - math.exp(-dt_ns / p.tau_ns) if p.tau_ns > 0 else 1.0
    rise = p.slew_up_v_per_ns * dt_ns
    fall = p.slew_down_v_per_ns * dt_ns
    warmup = delayed[-min(len(delayed), int(warmup_ns / dt_ns) + 1):]
    start = lag(warmup, alpha, rise, fall, warmup[0])[-1]
    return lag(delayed, alpha, rise, fall, start)


def lag(values, alpha, rise, fall, state):
    """First-order lag y += alpha (x - y), each move clipped to -fall..+rise, from state.

    Stretches where no move reaches the limit are the linear filter from the state at their
    start and are computed a chunk at a time. The slewing samples between them run one by one.
    """
    values = np.asarray(values, dtype=float)
    n = len(values)
    out = np.empty(n)
    keep = 1.0 - alpha
    chunk = CHUNK if keep <= 0 else max(1, min(CHUNK, int(300 / -math.log(keep))))
    powers = keep ** np.arange(1, chunk + 1)
    state = float(state)
    i = 0
    while i < n:
        stop = min(n, i + chunk)
        x = values[i:stop]
        if keep > 0:
            scale = powers[:stop - i]
            linear = scale * (state + np.cumsum(alpha * x / scale))
        else:
            linear = x.copy()
        previous = np.concatenate([[state], linear[:-1]])
        move = alpha * (x - previous)
        over = np.flatnonzero((move > rise) | (move < -fall))
        take = over[0] if len(over) else stop - i
        out[i:i + take] = linear[:take]
        if take:
            state = float(linear[take - 1])
        i += take

        # plain floats: the slewing samples run one by one until a move is linear again
        while i < n:
            move = (values[i] - state) * alpha
            if -fall <= move <= rise:
                break
            state += rise if move > 0 else -fall
            out[i] = state
            i += 1
    return out


def delay(values, samples):
    """values delayed by a fractional number of samples, by linear interpolation, cyclically."""
    whole = math.floor(samples)
    fraction = samples - whole
    return (1 - fraction) * np.roll(values, whole) + fraction * np.roll(values, whole + 1)


def resample(values, factor_up, factor_down=1):
    """Band-limited resampling of a cyclic record by FFT (up, or down to the lower band)."""
    n = len(values)
    m = n * factor_up // factor_down
    if m == n:
        return np.array(values, dtype=complex)
    spectrum = np.fft.fft(values)
    out = np.zeros(m, dtype=complex)
    keep = min(n, m) // 2
    out[:keep] = spectrum[:keep]
    out[-keep:] = spectrum[-keep:]
    return np.fft.ifft(out) * (m / n)


def dynamic(p, baseband, rate_hz, code, oversample=None, lead=True, correction=None):
    """Complex output (volts peak) of the PA for a cyclic baseband record |x| <= 1 at rate_hz.

    The record is interpolated inside to one sample an RF cycle (unless oversample is given),
    since the pulse width, position and mode change once a cycle and the mode-change slews of VG
    last a few cycles. The output is brought back to rate_hz. The mode follows A < A_b at once,
    like the pulse streams, while VENV leads them by lead_ns (none if lead is False). In master
    mode VG may still be slewing up to VREFH, and the output is read from the core_master_vg
    grid. A correction is applied at each sample's amplitude. The result is cyclic like the record.
    """
    if oversample is None:
        oversample = max(1, round(p.f_rf_hz / rate_hz))
    fine = resample(np.asarray(baseband, dtype=complex), oversample)
    dt_ns = 1e9 / (rate_hz * oversample)
    a = np.minimum(np.abs(fine), 1.0)
    carrier = np.exp(1j * np.angle(fine))
    in_slave = a < p.a_b

    # VG source: the tap in slave mode, VREFH in master mode
    a_venv = delay(a, -p.lead_ns / dt_ns) if lead else a
    tap = tap_vg(p, venv_over_vb(p, a_venv), code)
    source = np.where(in_slave, tap, p.vrefh_v)
    vg = buffer_response(p, source, dt_ns)

    vout_s, phase_s = slave_at_vg(p, vg)
    vout_m, phase_m = master_at_vg(p, a, vg)
    vout = np.where(in_slave, vout_s, vout_m)
    phase = np.where(in_slave, phase_s, phase_m)

    out = vout * np.exp(1j * np.radians(phase)) * carrier
    if correction is not None:
        out = out * correction_factor(p, correction, a)
    return resample(out, 1, oversample)
