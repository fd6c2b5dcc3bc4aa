#!/usr/bin/env python3
"""Figures of the whole-circuit decks, from the rf.txt that each deck writes with wrdata."""
import json
import math
import os
import sys
from pathlib import Path

import numpy as np

R_LOAD = 50.0
SPLIT_SIDE = 25.0
POINTS_PER_CYCLE = 64
PEAK_STOP = 24e-9
START_WINDOW = 2e-9


class MeasureError(Exception):
    pass


def read_table(path, scale):
    """Header and rows of an ngspice wrdata file written with wr_singlescale and wr_vecnames,
    whose first column is the scale (time or frequency)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    text = path.read_text()
    if not text.strip():
        raise MeasureError(f"{path}: empty")
    lines = text.split("\n")
    names = lines[0].split()
    if not names or names[0] != scale:
        raise MeasureError(f"{path}: first line is not a header starting with '{scale}'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return names, data


def read_wrdata(path):
    """Columns of a transient's wrdata file."""
    names, data = read_table(path, "time")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: data[:, i] for i, name in enumerate(names)}


def column(data, name):
    if name not in data:
        raise MeasureError(f"column {name} is missing")
    return data[name]


def uniform(data, name, start, stop, points):
    time = data["time"]
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run "
                           f"({time[0]:.4g} to {time[-1]:.4g} s)")
    grid = start + (stop - start) * np.arange(points) / points
    return np.interp(grid, time, column(data, name)), grid


def phasor(data, name, start, f0, cycles):
    """Complex amplitude of the f0 component over whole cycles from start, against cos(2 pi f0 t)."""
    points = cycles * POINTS_PER_CYCLE
    values, grid = uniform(data, name, start, start + cycles / f0, points)
    return complex(2.0 / points * np.sum(values * np.exp(-2j * math.pi * f0 * grid)))


def fundamental(data, name, start, f0, cycles):
    """Amplitude of the f0 component over whole cycles from start."""
    return abs(phasor(data, name, start, f0, cycles))


def power_w(amplitude):
    """Power of a differential sine of this amplitude into the load."""
    if amplitude <= 0:
        raise MeasureError("no output at the fundamental")
    return amplitude ** 2 / (2 * R_LOAD)


def dbm(amplitude):
    return 10 * math.log10(power_w(amplitude) / 1e-3)


def dbc(amplitude, carrier):
    if amplitude <= 0 or carrier <= 0:
        raise MeasureError(f"no level to compare: {amplitude:.4g} V against {carrier:.4g} V")
    return 20 * math.log10(amplitude / carrier)


def mean(data, name, start, stop):
    values, _ = uniform(data, name, start, stop, 4096)
    return float(np.mean(values))


def largest(data, prefix, start, stop):
    """Largest value over every column whose name starts with prefix."""
    names = [name for name in data if name.startswith(prefix)]
    if not names:
        raise MeasureError(f"no column starts with {prefix}")
    time = data["time"]
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasureError(f"no sample of {prefix} in the window")
    return max(float(np.max(data[name][inside])) for name in names)


def crossings(data, name, level, rising=True):
    time = data["time"]
    values = column(data, name) - level
    if rising:
        index = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    else:
        index = np.nonzero((values[:-1] >= 0) & (values[1:] < 0))[0]
    fraction = -values[index] / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def peak(data, f0, cycles, t_stop):
    """Figures of the last cycles before t_stop, which the run must have reached."""
    if data["time"][-1] < t_stop * (1 - 1e-6):
        raise MeasureError(f"the run stopped at {data['time'][-1]:.4g} s, before {t_stop:.4g} s")
    stop = t_stop
    start = stop - cycles / f0
    pout_w = power_w(fundamental(data, "vout", start, f0, cycles))
    pdc_w = mean(data, "pdc", start, stop)
    pin_w = mean(data, "pin", start, stop)
    if pdc_w <= 0:
        raise MeasureError(f"DC power {pdc_w:.4g} W is not positive: a supply's sign is swapped")
    return {
        "pout_dbm": 10 * math.log10(pout_w / 1e-3),
        "pae_pct": 100 * (pout_w - pin_w) / pdc_w,
        "pdc_mw": pdc_w * 1e3,
        "vdg_cas_max_v": largest(data, "vdg_", start, stop),
        "vds_sw_max_v": largest(data, "vds_", start, stop),
        # the first pulses from rest
        "vdg_cas_start_v": largest(data, "vdg_", 0.0, START_WINDOW),
        "vds_sw_start_v": largest(data, "vds_", 0.0, START_WINDOW),
    }


def harmonics(data, f0, cycles, t_stop):
    """Harmonics of the differential output and the 2f0 common mode, over the window of peak."""
    start = t_stop - cycles / f0
    plus = phasor(data, "voutp", start, f0, cycles)
    minus = phasor(data, "voutn", start, f0, cycles)
    difference = phasor(data, "vout", start, f0, cycles)
    if abs(difference - (plus - minus)) > 0.01 * abs(difference):
        raise MeasureError("voutp - voutn is not vout at the fundamental: an output is swapped or wrong")

    # the common mode as a column of its own, so that the phasor helper reads it
    data = dict(data, vcm=(data["voutp"] + data["voutn"]) / 2)
    carrier = abs(difference)
    second = abs(phasor(data, "vout", start, 2 * f0, 2 * cycles))
    third = abs(phasor(data, "vout", start, 3 * f0, 3 * cycles))
    common = abs(phasor(data, "vcm", start, 2 * f0, 2 * cycles))
    return {
        "h2_dbc": dbc(second, carrier),
        "h3_dbc": dbc(third, carrier),
        "h3_dbm": dbm(third),
        "cm2f_v": common,
        "cm2f_dbc": dbc(common, max(abs(plus), abs(minus))),
    }


def split_load(common):
    """2f0 common-mode power into 25 ohm from each output to ground, in dBm."""
    if common <= 0:
        raise MeasureError("no common mode at 2f0")
    return 10 * math.log10(common ** 2 / SPLIT_SIDE / 1e-3)


def levels(data, schedule, names=None):
    f0 = schedule["f_rf_hz"]
    result = {}
    for window in schedule["windows"]:
        if names is not None and window["name"] not in names:
            continue
        start = window["start_ns"] * 1e-9
        result[window["name"]] = dbm(fundamental(data, "vout", start, f0, schedule["cycles"]))
    return result


def calibration(data, schedule):
    """DONE, CAL_SAT, the found code and the time from release to DONE."""
    high = float(np.max(column(data, "rst_n")))
    if high <= 0:
        raise MeasureError("RST_N never rises")
    threshold = high / 2
    release = crossings(data, "rst_n", threshold)
    done = crossings(data, "done", threshold)
    figures = {"done": 1.0 if len(done) else 0.0}
    figures["cal_sat"] = 1.0 if np.max(column(data, "cal_sat")) > threshold else 0.0
    figures["t_cal_ns"] = (done[0] - release[0]) * 1e9 if len(done) and len(release) else float("nan")
    code = 0
    for bit in range(5, -1, -1):
        code = 2 * code + (1 if column(data, f"code{bit}")[-1] > threshold else 0)
    figures["code"] = float(code)

    # Strobes of the six decisions are the CLK rising edges before DONE. Levels are averaged over
    # the RF period before the strobe, which takes out the detector's ripple.
    if len(done):
        period = 1.0 / schedule["f_rf_hz"]
        rises = crossings(data, "clk", threshold)
        strobes = rises[rises < done[0]][-6:]
        for k, strobe in enumerate(strobes):
            vdet = mean(data, "vdet", strobe - period, strobe)
            vhold = mean(data, "vhold", strobe - period, strobe)
            before = mean(data, "vdet", strobe - 1e-9 - period, strobe - 1e-9)
            figures[f"strobe{5 - k}_vdet_vhold_mv"] = (vdet - vhold) * 1e3
            figures[f"strobe{5 - k}_vdet_move_mv"] = (vdet - before) * 1e3
    return figures


def system(data, schedule):
    """A mismatch sample's run stops after the step's two levels, which are all it measures; the
    deck says which run it made in its mismatch column."""
    flags = np.unique(column(data, "mismatch"))
    if flags.size != 1 or flags[0] not in (0.0, 1.0):
        raise MeasureError(f"the mismatch column holds {flags[:4]}, not one 0 or 1")
    sample = flags[0] == 1.0
    if sample and "mismatch_windows" not in schedule:
        raise MeasureError("a mismatch sample, but the schedule names no mismatch windows")
    figures = calibration(data, schedule)
    level = levels(data, schedule, schedule["mismatch_windows"] if sample else None)
    for name, value in level.items():
        figures[f"p_{name}_dbm"] = value
    figures["step_db"] = level["ab_slave"] - level["ab_master"]
    if sample:
        return figures
    falls = (level["a1_master"] > max(level["ab_master"], level["ab_slave"])
             and min(level["ab_master"], level["ab_slave"]) > level["ab4_slave"] > level["ab16_slave"])
    figures["ok"] = 1.0 if figures["done"] and not figures["cal_sat"] and falls else 0.0
    return figures


def amam(data, schedule):
    figures = calibration(data, schedule)
    level = levels(data, schedule)
    by_amplitude = sorted((w["amplitude"], level[w["name"]], w) for w in schedule["windows"])
    outputs = [p for _, p, _ in by_amplitude]
    for k, (amplitude, p, window) in enumerate(by_amplitude):
        start, stop = window["start_ns"] * 1e-9, window["stop_ns"] * 1e-9
        pdc_w = mean(data, "pdc", start, stop)
        if pdc_w <= 0:
            raise MeasureError(f"DC power {pdc_w:.4g} W is not positive: a supply's sign is swapped")
        figures[f"p{k:02d}_dbm"] = p
        pout_w = 1e-3 * 10 ** (p / 10)
        figures[f"p{k:02d}_pae_pct"] = 100 * (pout_w - mean(data, "pin", start, stop)) / pdc_w
    rising = all(b > a for a, b in zip(outputs, outputs[1:]))
    figures["monotonic"] = 1.0 if rising and figures["done"] and not figures["cal_sat"] else 0.0
    figures["span_db"] = outputs[-1] - outputs[0]
    return figures


def period_average(data, name, start, stop, period):
    """Moving average over one RF period, on a grid of 32 points a period from start to stop."""
    step = period / 32
    points = int(round((stop - start) / step))
    values, grid = uniform(data, name, start - period, stop, points + 32)
    total = np.concatenate(([0.0], np.cumsum(values)))
    return grid[32:], (total[33:] - total[1:-32]) / 32


def settled_at(data, name, start, stop, period, tolerance):
    """Time from start after which the period average stays within tolerance of its value at stop."""
    grid, average = period_average(data, name, start, stop, period)
    outside = np.nonzero(np.abs(average - average[-1]) > tolerance)[0]
    return 0.0 if not len(outside) else grid[outside[-1]] + (grid[1] - grid[0]) - start


def settle(data, schedule):
    """VDET difference between the two strobes of every held trial code, in mV and in LSB."""
    period = 1.0 / schedule["f_rf_hz"]
    threshold = float(np.max(column(data, "clk"))) / 2
    if threshold <= 0:
        raise MeasureError("CLK never rises")
    rises = crossings(data, "clk", threshold)
    half_tap = schedule["v_span_v"] / 64 / 2

    rows = []
    for trial in schedule["trials"]:
        start = trial["start_ns"] * 1e-9
        stop = trial["stop_ns"] * 1e-9
        strobes = rises[(rises > start) & (rises < stop)]
        if len(strobes) < 2:
            raise MeasureError(f"trial code {trial['code']} has {len(strobes)} strobes, not two")
        first, second = strobes[-2:]
        row = {"code": trial["code"], "kind": trial["kind"], "start": start, "second": second}
        for name in ("vdet", "vdac", "vg"):
            row[name] = mean(data, name, second - period, second)
            row[f"{name}_residual"] = row[name] - mean(data, name, first - period, first)
        row["dac_settle"] = settled_at(data, "vdac", start, second, period, half_tap)
        row["vg_settle"] = settled_at(data, "vg", start, second, period, half_tap)
        rows.append(row)

    # the LSB at the crossing as VDET sees it, from the settled levels of two trial codes
    low, high = schedule["lsb_codes"]
    by_code = {row["code"]: row for row in rows}
    if low not in by_code or high not in by_code:
        raise MeasureError(f"no trials at codes {low} and {high} for the LSB")
    lsb = (by_code[high]["vdet"] - by_code[low]["vdet"]) / (high - low)
    if lsb <= 0:
        raise MeasureError(f"VDET falls with the code ({lsb * 1e3:.4g} mV per code)")
    cycles = schedule["cycles"]
    level = {}
    for code in (low, high):
        second = by_code[code]["second"]
        level[code] = dbm(fundamental(data, "vout", second - cycles * period, 1 / period, cycles))
    db_per_lsb = (level[high] - level[low]) / (high - low)

    # VG's own step a code, so that the residuals before the PA read in LSB as well
    vg_per_code = (by_code[high]["vg"] - by_code[low]["vg"]) / (high - low)
    if vg_per_code <= 0:
        raise MeasureError(f"VG falls with the code ({vg_per_code * 1e3:.4g} mV per code)")

    figures = {"lsb_mv": lsb * 1e3, "db_per_lsb": db_per_lsb, "vg_per_code_mv": vg_per_code * 1e3}
    if db_per_lsb > 0:
        figures["det_mv_per_db"] = lsb * 1e3 / db_per_lsb
    for row in rows:
        label = f"code{row['code']:02d}"
        figures[f"{label}_vdet_v"] = row["vdet"]
        figures[f"{label}_residual_mv"] = row["vdet_residual"] * 1e3
        figures[f"{label}_residual_lsb"] = row["vdet_residual"] / lsb
        figures[f"{label}_vdac_residual_lsb"] = row["vdac_residual"] / vg_per_code
        figures[f"{label}_vg_residual_lsb"] = row["vg_residual"] / vg_per_code
        figures[f"{label}_dac_settle_ns"] = row["dac_settle"] * 1e9
        figures[f"{label}_vg_settle_ns"] = row["vg_settle"] * 1e9
    for kind, chosen in (("search", [r for r in rows if r["kind"] == "search"]), ("all", rows)):
        worst = max(chosen, key=lambda r: abs(r["vdet_residual"]))
        figures[f"worst_{kind}_residual_mv"] = abs(worst["vdet_residual"]) * 1e3
        figures[f"worst_{kind}_residual_lsb"] = abs(worst["vdet_residual"]) / lsb
        figures[f"worst_{kind}_code"] = float(worst["code"])
    return figures


MODES = {"system": system, "amam": amam, "settle": settle}


def measure(mode, folder, stim_folder):
    data = read_wrdata(Path(folder) / "rf.txt")
    if mode in ("peak", "peak_split"):
        figures = peak(data, 2.4e9, 16, PEAK_STOP)
        figures.update(harmonics(data, 2.4e9, 16, PEAK_STOP))
        if mode == "peak_split":
            figures["cm2f_load_dbm"] = split_load(figures["cm2f_v"])
        return figures
    if mode not in MODES:
        raise MeasureError(f"unknown mode {mode}")
    path = Path(stim_folder) / f"{mode}.json"
    if not path.is_file():
        raise MeasureError(f"{path}: no schedule; run make stim")
    return MODES[mode](data, json.loads(path.read_text()))


def main(argv):
    if len(argv) != 2:
        print("usage: rfmeas.py peak|peak_split|system|amam|settle", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    stim = Path(os.environ.get("HUNCASC_STIM", "build/stim"))
    try:
        figures = measure(argv[1], folder, stim)
    except MeasureError as error:
        print(f"rfmeas: {error}", file=sys.stderr)
        return 1
    if argv[1] == "system" and "ok" not in figures:
        print("rfmeas: a mismatch sample, so only the boundary step's two levels are measured",
              file=sys.stderr)
    for name, value in figures.items():
        if math.isfinite(value):
            print(f"{name} = {value:.6g}")
        else:
            print(f"rfmeas: {name} was not measured", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
