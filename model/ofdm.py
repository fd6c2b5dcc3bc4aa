"""64-QAM OFDM frames, the predistortion table and EVM, for replays through the model."""
from dataclasses import dataclass

import numpy as np

FFT_SIZE = 64
PREFIX = 16
SYMBOL = FFT_SIZE + PREFIX
SAMPLE_RATE_HZ = 20e6
UPSAMPLE = 10
ROLL_OFF = 0.15
USED = np.concatenate([np.arange(-26, 0), np.arange(1, 27)])
LUT_POINTS = 100
DELAY_ITERATIONS = 40


def qam64(count, rng):
    levels = np.arange(-7, 8, 2)
    points = rng.choice(levels, count) + 1j * rng.choice(levels, count)
    return points / np.sqrt(42.0)


def raised_cosine(f_hz, symbol_rate_hz, roll_off):
    """Amplitude response of the raised-cosine filter, 1 in the passband."""
    f = np.abs(f_hz) / symbol_rate_hz
    low = (1 - roll_off) / 2
    high = (1 + roll_off) / 2
    response = np.zeros_like(f)
    response[f <= low] = 1.0
    band = (f > low) & (f < high)
    response[band] = 0.5 * (1 + np.cos(np.pi / roll_off * (f[band] - low)))
    return response


@dataclass
class Frame:
    symbols: np.ndarray   # (count, 52) ideal constellation points, unit mean power
    waveform: np.ndarray  # cyclic baseband at rate_hz, unit rms
    rate_hz: float


def make_frame(count, seed):
    """A cyclic frame of count 64-QAM OFDM symbols, upsampled 10x.

    The layout is that of IEEE 802.11a: a 64-point FFT at 20 MHz, 52 used subcarriers (-26 to -1
    and 1 to 26, every one carrying data here) and a 16-sample cyclic prefix. The record is
    cyclic, so filters, delays and the PA model wrap around its ends and no symbol sees an edge.

    The upsampling filter is a plain raised cosine (roll-off 0.15), not a root raised cosine. It
    is Nyquist on its own, so the receiver needs no matched filter, and with roll-off 0.15 it is
    flat over the used subcarriers (to 8.125 MHz) and removes the first image (from 11.875 MHz).
    """
    rng = np.random.default_rng(seed)
    symbols = qam64(count * len(USED), rng).reshape(count, len(USED))
    bins = np.zeros((count, FFT_SIZE), dtype=complex)
    bins[:, USED % FFT_SIZE] = symbols
    body = np.fft.ifft(bins, axis=1)
    slow = np.concatenate([body[:, -PREFIX:], body], axis=1).ravel()

    # zero stuffing repeats the spectrum, and the raised cosine keeps the band about 0 Hz
    m = len(slow) * UPSAMPLE
    wide = np.tile(np.fft.fft(slow), UPSAMPLE)
    wide *= raised_cosine(np.fft.fftfreq(m, 1 / (SAMPLE_RATE_HZ * UPSAMPLE)), SAMPLE_RATE_HZ,
                          ROLL_OFF)
    waveform = np.fft.ifft(wide) * UPSAMPLE
    waveform /= np.sqrt(np.mean(np.abs(waveform) ** 2))
    return Frame(symbols, waveform, SAMPLE_RATE_HZ * UPSAMPLE)


# receiver

def received(frame, output, delay_s):
    """Subcarrier values of output advanced by delay_s, through the receiver's filter.

    The receiver keeps the raised cosine's band (to 11.5 MHz) and samples at 20 MHz, which gives
    back the ideal samples exactly. PA distortion on the used subcarriers counts fully in EVM, what
    falls from 10 to 11.5 MHz folds onto unused ones, and the regrowth further out is rejected.
    """
    n = len(output)
    factor = int(round(frame.rate_hz / SAMPLE_RATE_HZ))
    f = np.fft.fftfreq(n, 1 / frame.rate_hz)
    band = np.abs(f) < (1 + ROLL_OFF) * SAMPLE_RATE_HZ / 2
    spectrum = np.fft.fft(output) * band * np.exp(2j * np.pi * f * delay_s)

    # sampling at 20 MHz folds the spectrum onto its first 20 MHz
    samples = np.fft.ifft(spectrum.reshape(factor, n // factor).sum(axis=0)) / factor

    body = samples.reshape(-1, SYMBOL)[:, PREFIX:]
    return np.fft.fft(body, axis=1)[:, USED % FFT_SIZE]


def error(frame, values):
    """EVM (ratio) of received values against the ideal points after the best complex gain."""
    ideal = frame.symbols
    gain = np.vdot(values, ideal) / np.vdot(values, values)
    residual = gain * values - ideal
    return float(np.sqrt(np.sum(np.abs(residual) ** 2) / np.sum(np.abs(ideal) ** 2))), gain


def align(frame, output):
    """Delay (s) of output against the frame, complex gain and EVM (ratio) at that delay.

    A cyclic cross-correlation finds the whole sample, then a golden-section search over the
    sample either side finds the fractional delay of least error.
    """
    n = len(output)
    correlation = np.fft.ifft(np.fft.fft(output) * np.conj(np.fft.fft(frame.waveform)))
    lag = int(np.argmax(np.abs(correlation)))
    if lag > n // 2:
        lag -= n
    dt = 1 / frame.rate_hz

    def cost(delay_s):
        return error(frame, received(frame, output, delay_s))[0]

    ratio = (np.sqrt(5) - 1) / 2
    low, high = (lag - 1) * dt, (lag + 1) * dt
    inner_low = high - ratio * (high - low)
    inner_high = low + ratio * (high - low)
    cost_low, cost_high = cost(inner_low), cost(inner_high)
    for _ in range(DELAY_ITERATIONS):
        if cost_low < cost_high:
            high, inner_high, cost_high = inner_high, inner_low, cost_low
            inner_low = high - ratio * (high - low)
            cost_low = cost(inner_low)
        else:
            low, inner_low, cost_low = inner_low, inner_high, cost_high
            inner_high = low + ratio * (high - low)
            cost_high = cost(inner_high)
    delay_s = (low + high) / 2
    values = received(frame, output, delay_s)
    evm, gain = error(frame, values)
    return {"delay_s": delay_s, "gain": gain, "evm": evm, "constellation": gain * values}


def evm_pct(frame, output):
    """EVM in percent after alignment; from the model, an estimate."""
    return 100 * align(frame, output)["evm"]


def spectrum_db(values, rate_hz, segment=1024):
    """Averaged Hann-window power spectrum in dB against its peak, and its frequencies (Hz)."""
    count = len(values) // segment
    window = np.hanning(segment)
    parts = values[:count * segment].reshape(count, segment) * window
    power = np.mean(np.abs(np.fft.fft(parts, axis=1)) ** 2, axis=0)
    power = np.fft.fftshift(power)
    f = np.fft.fftshift(np.fft.fftfreq(segment, 1 / rate_hz))
    return f, 10 * np.log10(power / power.max())


# predistortion

@dataclass
class Predistorter:
    """Table from the wanted output level r = |out| / G to the amplitude A and phase to send."""
    level: np.ndarray
    amplitude: np.ndarray
    phase_deg: np.ndarray
    gain_v: float

    def __call__(self, x):
        r = np.abs(x)
        a = np.interp(r, self.level, self.amplitude)
        phase = np.interp(r, self.level, self.phase_deg)
        return a * np.exp(1j * (np.angle(x) - np.radians(phase)))


def predistorter(curve, points=LUT_POINTS):
    """Inverse of a static curve (complex output against A in [0, 1]) sampled at points amplitudes.

    G is the peak output over A = 1, the largest output of the table, so that r = 1 asks for the
    peak and the PA runs as out = G r. Points that do not raise the output above every point below
    them are dropped, so the inverse is single-valued where the curve is not monotonic.
    """
    a = np.linspace(0.0, 1.0, points)
    out = np.asarray(curve(a))
    vout = np.abs(out)
    phase = np.degrees(np.unwrap(np.angle(out)))
    gain = float(vout.max())
    keep = vout > np.concatenate([[-np.inf], np.maximum.accumulate(vout)[:-1]])
    return Predistorter(vout[keep] / gain, a[keep], phase[keep], gain)
