#!/usr/bin/env python3
"""The model bench: block runs at the corner, the model built from them, and a transistor run."""
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.append(str(ROOT / "benches"))

import rfmeas  # noqa: E402
from rfmeas import MeasureError, column, crossings, mean, read_wrdata  # noqa: E402

DECKS = ROOT / "benches" / "model"
COSIM = "$ROOT/build/rtl/huncasc_ctrl.vvp"
F_RF = 2.4e9
T_RF = 1 / F_RF
# steps, DC levels, tone and mode change of the buffer deck
BUFFER_CODE = 48
BUFFER_STEP = (30e-9, 60e-9)
BUFFER_LEVELS = (30e-9, 60e-9, 80e-9, 100e-9, 120e-9)
BUFFER_TONE = (230e-9, 330e-9)
BUFFER_SLEW_UP = (335e-9, 360e-9)
BUFFER_SLEW_DOWN = (360e-9, 385e-9)
MIN_SLEW_V_PER_NS = 0.01
# names of the transistor code and its neighbours in the printed EVM figures
NEIGHBOURS = {-1: "lsb_below", 0: "transistor_code", 1: "lsb_above"}
DET_LEVEL = 6.5e-9
DET_LEVELS = 6


# decks

def expand(path, seen=()):
    """Text of a deck or include under the project root, with $ROOT set and project includes inlined."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match and match.group(1).startswith("$ROOT/"):
            target = ROOT / match.group(1)[len("$ROOT/"):]
            if target in seen:
                raise MeasureError(f"{target} includes itself")
            if not target.is_file():
                raise MeasureError(f"{target}: no such file; run make all")
            lines.append(f"* from {target.relative_to(ROOT)}")
            lines += expand(target, seen + (target,))
            continue
        lines.append(line.replace(COSIM, "./cosim.vvp").replace("$ROOT", str(ROOT)))
    return lines


def write_deck(name, folder, decks=DECKS, netlist=None):
    """A run folder with the deck behind the corner's header and the listed cells."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set; run through signoff")
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    text = expand(decks / f"{name}.sp")
    deck = [text[0], f".include {header}", f".include {netlist}"] + text[1:]
    (run / "run.sp").write_text("\n".join(deck) + "\n")
    vvp = ROOT / "build" / "rtl" / "huncasc_ctrl.vvp"
    link = run / "cosim.vvp"
    if any("./cosim.vvp" in line for line in deck):
        if not vvp.is_file():
            raise MeasureError(f"{vvp}: no such file; run make all")
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(vvp)
    return run


def simulate(name, folder, decks=DECKS, netlist=None):
    run = write_deck(name, folder, decks, netlist)
    with open(run / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT)
    text = (run / "run.log").read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if re.match(r"\s*(error|fatal)\b", line, re.I) or "error:" in line.lower()]
    if result.returncode != 0 or bad:
        detail = bad[0] if bad else f"exit status {result.returncode}"
        raise MeasureError(f"{name} deck failed: {detail} (see {run / 'run.log'})")
    return run, text


# measurements of the block runs

def phasor(data, name, start, cycles):
    """Complex amplitude of the RF fundamental over whole cycles from start."""
    return rfmeas.phasor(data, name, start, F_RF, cycles)


def low_width(data, name, start, stop, level):
    """Mean time a pulse train spends below level between start and stop."""
    falls = crossings(data, name, level, rising=False)
    rises = crossings(data, name, level, rising=True)
    widths = []
    for fall in falls[(falls >= start) & (falls < stop)]:
        after = rises[rises > fall]
        if len(after) and after[0] <= stop:
            widths.append(after[0] - fall)
    if not widths:
        raise MeasureError(f"no whole low pulse of {name} between {start:.4g} and {stop:.4g} s")
    return float(np.mean(widths))


def core_tables(data, schedule, vdd):
    """Master rows at VREFH, slave rows, and master rows with VG from the tap (the grid)."""
    master, slave, grid = [], [], []
    for window in schedule["windows"]:
        start = window["start_ns"] * 1e-9
        stop = window["stop_ns"] * 1e-9
        value = phasor(data, "vout", start, schedule["cycles"])
        row = {"vout": abs(value), "phase": math.degrees(np.angle(value)),
               "vg": mean(data, "vg", start, stop), "vb": mean(data, "vb", start, stop),
               "tap": window["tap_v"], "pw_in": window["pw_in_ps"]}
        row["pw_dp"] = low_width(data, "dp", start, stop, vdd / 2) * 1e12
        if window["mode"] == "slave":
            slave.append(row)
        else:
            (master if window["tap_v"] is None else grid).append(row)
    if len(master) < 3 or len(slave) < 3:
        raise MeasureError("the core deck needs three levels or more in each mode")

    # phases relative to the master output at A = 1, unwrapped along each table
    reference = max(master, key=lambda row: row["pw_in"])["phase"]
    for rows in (master, slave, grid):
        for row in rows:
            row["phase"] = (row["phase"] - reference + 180.0) % 360.0 - 180.0
    master.sort(key=lambda row: row["pw_in"])
    slave.sort(key=lambda row: row["vg"])
    for rows in (master, slave):
        unwrapped = np.degrees(np.unwrap(np.radians([row["phase"] for row in rows])))
        for row, phase in zip(rows, unwrapped):
            row["phase"] = float(phase)
    return master, slave, grid


def grid_table(rows, master):
    """The master rows off VREFH as a table against VG (rows) and width (columns).

    Each VG level is the mean of its windows' VG. Each width is the DP width of the master row at
    VREFH with the same input width, since DP comes out a few ps narrower with VG low and the
    model finds the column from the drv table, which the VREFH rows make.
    """
    taps = sorted({row["tap"] for row in rows})
    widths = sorted({row["pw_in"] for row in rows})
    cells = {(row["tap"], row["pw_in"]): row for row in rows}
    if len(taps) < 2 or len(widths) < 2 or len(cells) != len(rows) or len(rows) != len(taps) * len(widths):
        raise MeasureError(f"the core deck's master grid of {len(rows)} windows is not two or more "
                           "VG levels by two or more widths, each once")
    at_vrefh = {row["pw_in"]: row["pw_dp"] for row in master}
    missing = [width for width in widths if width not in at_vrefh]
    if missing:
        raise MeasureError(f"no master level at VREFH has the grid's input width {missing[0]:.4g} ps")
    return {
        "vg_v": [float(np.mean([cells[tap, width]["vg"] for width in widths])) for tap in taps],
        "pw_ps": [at_vrefh[width] for width in widths],
        "vout_v": [[cells[tap, width]["vout"] for width in widths] for tap in taps],
        "phase_deg": [[cells[tap, width]["phase"] for width in widths] for tap in taps],
    }


def buffer_response(data):
    """DC transfer, delay of a 10 MHz tone (the lead), delay and lag of a small step, and slews.

    The DC transfer is VG over the VB source against the ideal tap, code/64 of the envelope
    source's span, so it holds the string's source drops and the buffer's offset alike.
    """
    time = data["time"]
    taps, rises = [], []
    for stop in BUFFER_LEVELS:
        taps.append(BUFFER_CODE / 64 * mean(data, "span", stop - 5e-9, stop))
        rises.append(mean(data, "vg", stop - 5e-9, stop) - mean(data, "vbsrc", stop - 5e-9, stop))
    gain, offset = np.polyfit(taps, rises, 1)
    residual = np.max(np.abs(np.array(rises) - (gain * np.array(taps) + offset)))
    start, stop = BUFFER_TONE
    inside = (time >= start) & (time <= stop)
    figures = {"gain": float(gain), "offset_v": float(offset), "fit_residual_mv": float(residual) * 1e3}
    mids = {}
    for name in ("venv", "vg"):
        values = column(data, name)[inside]
        mids[name] = (values.max() + values.min()) / 2
    # The tone rises through its middle right at the window's start, where rounding can put the
    # crossing either side. Take the one within a quarter period of the start, since the next one
    # comes only 5 ns before SLAVE falls and VG slews away.
    tenv = crossings(data, "venv", mids["venv"], rising=True)
    tenv = tenv[np.abs(tenv - start) < (stop - start) / 4]
    if not len(tenv):
        raise MeasureError("VENV does not cross its middle at the start of the tone's second period")
    tvg = crossings(data, "vg", mids["vg"], rising=True)
    tvg = tvg[tvg > tenv[0]]
    if not len(tvg):
        raise MeasureError("VG does not follow the tone")
    figures["lead_ns"] = (tvg[0] - tenv[0]) * 1e9

    t_step, t_back = BUFFER_STEP
    before = mean(data, "vg", t_step - 5e-9, t_step)
    after = mean(data, "vg", t_back - 5e-9, t_back)
    if abs(after - before) < 0.05:
        raise MeasureError(f"VG moved {abs(after - before) * 1e3:.3g} mV on the small step")
    times = {}
    for fraction in (0.1, 0.5, 0.9):
        level = before + fraction * (after - before)
        found = crossings(data, "vg", level, rising=after > before)
        found = found[(found > t_step) & (found < t_back)]
        if not len(found):
            raise MeasureError(f"VG never reaches {fraction:.0%} of the small step")
        times[fraction] = found[0] - t_step
    tau = (times[0.9] - times[0.1]) / math.log(9)
    figures["tau_ns"] = tau * 1e9
    figures["dead_ns"] = max(times[0.5] - tau * math.log(2), 0.0) * 1e9

    figures["slew_up_v_per_ns"] = slew_v_per_ns(data, *BUFFER_SLEW_UP, rising=True)
    figures["slew_down_v_per_ns"] = slew_v_per_ns(data, *BUFFER_SLEW_DOWN, rising=False)
    return figures


def slew_v_per_ns(data, start, stop, rising):
    """Fastest rise (or fall) of VG's 1 ns moving average from start to stop."""
    grid, average = rfmeas.period_average(data, "vg", start + 1e-9, stop, 1e-9)
    rate = np.diff(average) / np.diff(grid) * 1e-9
    fastest = float(np.max(rate if rising else -rate))
    if fastest < MIN_SLEW_V_PER_NS:
        raise MeasureError(f"VG does not {'rise' if rising else 'fall'} at {MIN_SLEW_V_PER_NS} V/ns or more "
                           f"from {start:.4g} to {stop:.4g} s")
    return fastest


def detector_table(data):
    vout, vdet = [], []
    for k in range(DET_LEVELS):
        stop = (k + 1) * DET_LEVEL
        start = stop - 2 * T_RF
        vout.append(abs(phasor(data, "vout", start, 2)))
        vdet.append(mean(data, "vdet", start, stop))
    order = np.argsort(vout)
    return [float(vout[i]) for i in order], [float(vdet[i]) for i in order]


def noise_rms(log):
    match = re.search(r"^onoise_total = (\S+)", log, re.M)
    if not match:
        raise MeasureError("the det deck printed no total noise")
    value = float(match.group(1))
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"total detector noise {value} is not a positive number")
    return value


def comparator_offset(data, vdd):
    """Offset from the strobes where CMP changes, on the rising and the falling ramp."""
    rises = crossings(data, "clk", vdd / 2, rising=True)
    decisions = []
    for rise in rises:
        if rise + 2e-9 > data["time"][-1]:
            break
        decisions.append((mean(data, "vdiff", rise - 0.3e-9, rise),
                          mean(data, "cmp", rise + 1.5e-9, rise + 2e-9) > vdd / 2))
    if len(decisions) < 30:
        raise MeasureError(f"the cmp deck gave {len(decisions)} strobes, not 30 or more")
    thresholds = []
    for (v1, d1), (v2, d2) in zip(decisions, decisions[1:]):
        if d1 != d2:
            thresholds.append((v1 + v2) / 2)
    if len(thresholds) != 2:
        raise MeasureError(f"CMP changed {len(thresholds)} times over the ramp, not twice")
    # CMP = 1 when VDET - VHOLD + offset > 0, so the offset is minus the threshold
    return -float(np.mean(thresholds))


def parameters(runs, corner, vdd):
    core = read_wrdata(runs["core"] / "core.txt")
    schedule = json.loads((ROOT / "build" / "stim" / "model_core.json").read_text())
    master, slave, grid = core_tables(core, schedule, vdd)
    buffer = buffer_response(read_wrdata(runs["buffer"] / "buffer.txt"))
    checks = {"buffer_fit_residual_mv": buffer.pop("fit_residual_mv")}
    vout, vdet = detector_table(read_wrdata(runs["det"] / "det.txt"))
    return checks, {
        "generator": "benches/model_bench.py",
        "corner": corner,
        "constants": {"f_rf_hz": F_RF, "a_b": 0.5, "pw_s_ps": 185.0, "v_span_v": 1.0, "vrefh_v": 2.45,
                      "r_load_ohm": 50.0, "code_bits": 6},
        "drv": {"pw_in_ps": [row["pw_in"] for row in master], "pw_out_ps": [row["pw_dp"] for row in master]},
        "core_master": {"pw_ps": [row["pw_dp"] for row in master], "vout_v": [row["vout"] for row in master],
                        "phase_deg": [row["phase"] for row in master]},
        "core_slave": {"vg_v": [row["vg"] for row in slave], "vout_v": [row["vout"] for row in slave],
                       "phase_deg": [row["phase"] for row in slave]},
        "core_master_vg": grid_table(grid, master),
        "buffer": {"vb_v": float(np.mean([row["vb"] for row in slave])), **buffer},
        "detector": {"vout_v": vout, "vdet_v": vdet, "noise_v_rms": noise_rms(runs["det_log"])},
        "comparator": {"offset_v": comparator_offset(read_wrdata(runs["cmp"] / "cmp.txt"), vdd)},
    }


# the model against the transistors

def transistor_levels(folder):
    """Found code, and the amplitudes with the output in dBm and its phase in degrees at each."""
    data = read_wrdata(folder / "rf.txt")
    schedule = json.loads((ROOT / "build" / "stim" / "model_amam.json").read_text())
    calibration = rfmeas.calibration(data, schedule)
    if not calibration["done"] or calibration["cal_sat"]:
        raise MeasureError("the transistor run did not calibrate (DONE low or CAL_SAT high)")
    level = rfmeas.levels(data, schedule)
    amplitudes = [window["amplitude"] for window in schedule["windows"]]
    phases = [math.degrees(np.angle(phasor(data, "vout", window["start_ns"] * 1e-9, schedule["cycles"])))
              for window in schedule["windows"]]
    return (int(calibration["code"]), amplitudes, [level[window["name"]] for window in schedule["windows"]],
            phases)


def amam_error(predicted, measured):
    """Largest difference of the model's levels from the transistors', as magnitude and signed."""
    errors = np.array(predicted) - np.array(measured)
    worst = int(np.argmax(np.abs(errors)))
    return float(abs(errors[worst])), float(errors[worst])


def main(argv):
    if len(argv) != 1:
        print("usage: model_bench.py (run by signoff, which sets SIGNOFF_DIR and the corner)", file=sys.stderr)
        return 2
    from model import pa, replay
    from model.params import ParameterError, load

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        runs = {}
        for name in ("core", "buffer", "det", "cmp", "amam"):
            runs[name], log = simulate(name, folder)
            if name == "det":
                runs["det_log"] = log
        checks, values = parameters(runs, corner, vdd)
        path = folder / "params.json"
        path.write_text(json.dumps(values, indent=1) + "\n")
        p = load(path)
        code, amplitudes, measured, phases = transistor_levels(runs["amam"])
        correction = pa.correction(p, code, amplitudes, measured, phases)
    except (MeasureError, ParameterError, KeyError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    calibration = pa.calibration(p)
    figures = {"model_code": calibration["code"], "model_step_db": calibration["step_db"],
               "model_step_mean_db": calibration["step_mean_db"],
               "model_step_worst_db": calibration["step_worst_db"], "transistor_code": code, **checks}

    # AM-AM at the transistors' own code, so that the search's prediction is judged apart
    predicted = pa.amam_dbm(p, np.array(amplitudes), code)
    for k, (amplitude, ours, theirs) in enumerate(sorted(zip(amplitudes, predicted, measured))):
        figures[f"a{k}_amplitude"] = amplitude
        figures[f"a{k}_transistor_dbm"] = theirs
        figures[f"a{k}_model_dbm"] = float(ours)
    figures["amam_err_db"], figures["amam_err_signed_db"] = amam_error(predicted, measured)
    for k, shift in enumerate(correction.shift_deg):
        figures[f"a{k}_ampm_err_deg"] = -float(shift)
    figures["ampm_err_deg"] = float(np.max(np.abs(correction.shift_deg)))

    # the model corrected onto the transistors, at their code and one LSB either side, through
    # the table of the uncorrected model at its own code, as a chip would be programmed
    honest = replay.on_transistors(p, calibration["code"], code, correction)
    figures["evm_pct"] = honest["evm_pct"]
    figures["evm_code"] = honest["code"]
    for c, point in honest["points"].items():
        figures[f"evm_{NEIGHBOURS[c - code]}_pct"] = point["evm_pct"]
    figures["pavg_dbm"] = honest["pavg_dbm"]

    # the model alone, at its own code with its own exact inverse as the table
    replayed = replay.figures(p, code=calibration["code"])
    for name in ("evm_ideal_table_pct", "evm_no_pd_pct", "evm_no_lead_pct"):
        figures[name] = replayed[name]
    # the same replay on a second seed, so the frame's length can be judged at each corner
    figures["evm_seed_spread_pct"] = replay.seed_spread_pct(p, code=calibration["code"])[2]
    # With no drive under 5 % the stretch figure does not exist; it is left out and said so,
    # and the other figures still stand.
    for name, value in (("pavg_evm5_dbm", honest["pavg_evm5_dbm"]),
                        ("pavg_evm5_ideal_table_dbm", replayed["pavg_evm5_ideal_table_dbm"])):
        if value is None:
            print(f"model: no drive gives EVM under 5 %, so {name} is not printed", file=sys.stderr)
        else:
            figures[name] = value
    for name in ("lead_ns", "dead_ns", "tau_ns", "slew_up_v_per_ns", "slew_down_v_per_ns", "gain",
                 "offset_v"):
        figures[f"buffer_{name}"] = values["buffer"][name]
    figures["det_noise_mv"] = values["detector"]["noise_v_rms"] * 1e3
    figures["cmp_offset_mv"] = values["comparator"]["offset_v"] * 1e3

    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"model: {name} is not a number", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
