"""OFDM replay of huncasc at one corner: EVM, average power at 5 % EVM, datasheet arrays."""
import numpy as np

from . import ofdm, pa

SYMBOLS = 128
PEAK_TO_RMS_DB = 10.0
SEED = 1
SEED_CHECK = 2
EVM_LIMIT_PCT = 5.0
DRIVE_STEP_DB = 1.0
DRIVE_LOW_DB = -12.0
DRIVE_HIGH_DB = 8.0
BISECTIONS = 5


class Replay:
    """One frame and one calibrated code, played through the dynamic PA model.

    The predistortion table is the inverse of the uncorrected model at table_code (the replay's
    own code unless given), while the PA may carry a correction onto the transistors.
    """

    def __init__(self, p, code, symbols=SYMBOLS, seed=SEED, table_code=None, correction=None):
        self.p = p
        self.code = code
        self.correction = correction
        self.frame = ofdm.make_frame(symbols, seed)
        table_code = code if table_code is None else table_code
        self.lut = ofdm.predistorter(lambda a: pa.static(p, a, table_code))

    def output(self, drive_db=0.0, predistort=True, lead=True):
        """PA output for the frame with its peak drive_db above A = 1.

        The peak is taken PEAK_TO_RMS_DB above the rms rather than at the largest sample, so
        that the drive does not follow the one extreme of each record and EVM repeats between
        seeds. A Gaussian-like OFDM amplitude passes 10 dB above its rms once in about 20000
        samples, and the few samples beyond are clipped at A = 1. Without predistortion the
        scaled frame drives A directly.
        """
        x = self.frame.waveform * 10 ** ((drive_db - PEAK_TO_RMS_DB) / 20)
        drive = self.lut(x) if predistort else x
        drive = np.minimum(np.abs(drive), 1.0) * np.exp(1j * np.angle(drive))
        return pa.dynamic(self.p, drive, self.frame.rate_hz, self.code, lead=lead,
                          correction=self.correction)

    def point(self, drive_db=0.0, predistort=True, lead=True):
        out = self.output(drive_db, predistort, lead)
        pavg_w = np.mean(np.abs(out) ** 2) / (2 * self.p.r_load_ohm)
        return {"evm_pct": ofdm.evm_pct(self.frame, out), "pavg_dbm": 10 * np.log10(pavg_w / 1e-3)}

    def pavg_at_evm(self, limit_pct=EVM_LIMIT_PCT):
        """Highest average output power with EVM under limit_pct, over a sweep of drive.

        The sweep runs down from the top of the drive range to the first drive under the limit,
        and the crossing is then bisected in drive. If the top of the range meets the limit, its
        power is returned. Returns None if no drive meets the limit.
        """
        drives = np.arange(DRIVE_HIGH_DB, DRIVE_LOW_DB - 1e-9, -DRIVE_STEP_DB)
        above = None
        for drive in drives:
            result = self.point(drive)
            if result["evm_pct"] < limit_pct:
                break
            above = drive
        else:
            return None
        if above is None:
            return result["pavg_dbm"]

        low, high = drive, above
        best = result
        for _ in range(BISECTIONS):
            middle = (low + high) / 2
            trial = self.point(middle)
            if trial["evm_pct"] < limit_pct:
                low, best = middle, trial
            else:
                high = middle
        return best["pavg_dbm"]


def figures(p, symbols=SYMBOLS, seed=SEED, code=None):
    """The replay figures of the model alone at its calibrated code (the noiseless search unless
    code is given), with the table made from the same model at the same code.

    Every EVM here comes from the behavioural model and is an estimate, not a measurement.
    """
    code = pa.search(p) if code is None else code
    replay = Replay(p, code, symbols, seed)
    return {
        "evm_ideal_table_pct": replay.point()["evm_pct"],
        "evm_no_pd_pct": replay.point(predistort=False)["evm_pct"],
        "evm_no_lead_pct": replay.point(lead=False)["evm_pct"],
        "pavg_evm5_ideal_table_dbm": replay.pavg_at_evm(),
    }


def neighbour_codes(p, code):
    """The code and one LSB either side of it, inside the code range."""
    return [c for c in (code - 1, code, code + 1) if 0 <= c < p.codes]


def worst(points):
    """The code whose point has the highest EVM, and that point."""
    code = max(points, key=lambda c: points[c]["evm_pct"])
    return code, points[code]


def on_transistors(p, table_code, code, correction, symbols=SYMBOLS, seed=SEED):
    """EVM of the model corrected onto the transistor run, at its code and one LSB either side.

    Every code is played through the table of the uncorrected model at table_code, so that the
    model's own error, the boundary step and the spread of the found code all reach the EVM.
    Returns each code's point at the row's drive, the worst of them, and the lowest power at 5 %
    EVM over the codes (None if some code has no drive under 5 %).
    """
    replays = {c: Replay(p, c, symbols, seed, table_code, correction) for c in neighbour_codes(p, code)}
    points = {c: replay.point() for c, replay in replays.items()}
    worst_code, worst_point = worst(points)
    powers = [replay.pavg_at_evm() for replay in replays.values()]
    return {
        "points": points,
        "code": worst_code,
        "evm_pct": worst_point["evm_pct"],
        "pavg_dbm": worst_point["pavg_dbm"],
        "pavg_evm5_dbm": None if None in powers else min(powers),
    }


def seed_spread_pct(p, symbols=SYMBOLS, code=None):
    """EVM with predistortion on two seeds, and their difference, to size the frame."""
    code = pa.search(p) if code is None else code
    evm = [Replay(p, code, symbols, seed).point()["evm_pct"] for seed in (SEED, SEED_CHECK)]
    return evm[0], evm[1], abs(evm[0] - evm[1])


def datasheet_arrays(p, symbols=SYMBOLS, seed=SEED, code=None):
    """Constellations and output spectra with and without predistortion, at the peak drive."""
    code = pa.search(p) if code is None else code
    replay = Replay(p, code, symbols, seed)
    arrays = {"ideal": replay.frame.symbols.ravel()}
    for name, predistort in (("pd", True), ("no_pd", False)):
        out = replay.output(predistort=predistort)
        arrays[f"constellation_{name}"] = ofdm.align(replay.frame, out)["constellation"].ravel()
        f, power = ofdm.spectrum_db(out, replay.frame.rate_hz)
        arrays["frequency_hz"] = f
        arrays[f"spectrum_{name}_db"] = power
    return arrays
