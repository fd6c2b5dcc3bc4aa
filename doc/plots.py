#!/usr/bin/env python3
"""Datasheet pictures from one sign-off run folder."""
import argparse
import io
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.append(str(ROOT / "benches"))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

from model import pa, replay  # noqa: E402
from model.params import ParameterError, load  # noqa: E402
from rfmeas import MeasureError, crossings, period_average, read_wrdata  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
CALIBRATION_CORNER = "tt"
OFDM_CORNER = "ss_cold"
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:cyan", "ss_hot": "tab:red", "ff_hot": "tab:orange"}
SIZE = (7.0, 4.5)
DPI = 100
A_LOW, A_HIGH = 0.02, 1.0
AFTER_DONE_NS = 15.0
CODE_BITS = 6
F_RF = 2.4e9
PALETTE = 128
FIGURE_LINE = re.compile(r"([A-Za-z_]\w*) = (\S+)")


class PlotError(Exception):
    pass


# inputs

def read_figures(path):
    """The name = value lines a bench printed; any other line is an error."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    figures = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        match = FIGURE_LINE.fullmatch(line.strip())
        if not match:
            raise PlotError(f"{path}:{number}: not a 'name = value' line: {line.strip()!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise PlotError(f"{path}:{number}: {name} is not a number: {text!r}")
        if not math.isfinite(value):
            raise PlotError(f"{path}:{number}: {name} is not finite")
        if name in figures:
            raise PlotError(f"{path}:{number}: {name} is printed twice")
        figures[name] = value
    return figures


def needed(figures, name, path):
    if name not in figures:
        raise PlotError(f"{path}: no figure {name}")
    return figures[name]


def extra(figures, name, path, stim):
    if name in figures:
        raise PlotError(f"{path}: {name} is one level more than the schedules in {stim} give; "
                        "the run and the stimulus differ")


def amplitudes(stim, name):
    path = Path(stim) / f"{name}.json"
    if not path.is_file():
        raise PlotError(f"{path}: no such file; run make stim")
    try:
        windows = json.loads(path.read_text())["windows"]
        values = sorted(float(window["amplitude"]) for window in windows)
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise PlotError(f"{path}: no amplitude list ({error})")
    if not values:
        raise PlotError(f"{path}: no windows")
    return np.array(values)


def model_run(run, corner, stim):
    folder = run / "spec" / "model" / corner
    log = folder / "command.log"
    figures = read_figures(log)
    levels = len(amplitudes(stim, "model_amam"))
    extra(figures, f"a{levels}_amplitude", log, stim)
    points = np.array([[needed(figures, f"a{k}_{name}", log) for k in range(levels)]
                       for name in ("amplitude", "transistor_dbm")])
    code = needed(figures, "model_code", log)
    if code != int(code) or not 0 <= code < 2 ** CODE_BITS:
        raise PlotError(f"{log}: model_code {code:g} is not a code")
    return {"params": load(folder / "params.json"), "code": int(code), "amplitude": points[0],
            "transistor_dbm": points[1], "transistor_code": int(needed(figures, "transistor_code", log))}


def amam_run(run, corner, stim):
    log = run / "spec" / "amam" / corner / "post.log"
    figures = read_figures(log)
    levels = len(amplitudes(stim, "amam"))
    extra(figures, f"p{levels:02d}_dbm", log, stim)
    result = {"amplitude": amplitudes(stim, "amam"), "code": int(needed(figures, "code", log))}
    for name in ("dbm", "pae_pct"):
        result[name] = np.array([needed(figures, f"p{k:02d}_{name}", log) for k in range(levels)])
    return result


def calibration_run(run):
    path = run / "spec" / "system" / CALIBRATION_CORNER / "rf.txt"
    data = read_wrdata(path)
    names = ["vdet", "vhold", "rst_n", "done", "clk"] + [f"code{bit}" for bit in range(CODE_BITS)]
    missing = [name for name in names if name not in data]
    if missing:
        raise PlotError(f"{path}: no column {missing[0]}")

    # RST_N is driven from VDD, so half its high level is the logic threshold
    threshold = float(np.max(data["rst_n"])) / 2
    release = crossings(data, "rst_n", threshold)
    done = crossings(data, "done", threshold)
    if not len(release):
        raise PlotError(f"{path}: RST_N is never released")
    if not len(done):
        raise PlotError(f"{path}: DONE is never asserted")
    stop = min(done[0] + AFTER_DONE_NS * 1e-9, data["time"][-1])
    return {"data": data, "threshold": threshold, "release": release[0], "done": done[0], "stop": stop}


def collect(run, corners, stim):
    inputs = {"model": {}, "amam": {}}
    for corner in corners:
        inputs["model"][corner] = model_run(run, corner, stim)
        inputs["amam"][corner] = amam_run(run, corner, stim)
    if CALIBRATION_CORNER in corners:
        inputs["calibration"] = calibration_run(run)
    if OFDM_CORNER in corners:
        model = inputs["model"][OFDM_CORNER]
        inputs["ofdm"] = replay.datasheet_arrays(model["params"], code=model["code"])
    return inputs


# pictures

def start(rows=1, columns=1, **options):
    picture, axes = plt.subplots(rows, columns, figsize=SIZE, dpi=DPI, squeeze=False, **options)
    return picture, axes


def finish(picture, path, label, bench, corners):
    where = corners if isinstance(corners, str) else ", ".join(corners)
    picture.text(0.01, 0.01, f"from: {label}, {bench}, {where}", fontsize=7, color="0.35")
    picture.tight_layout(rect=(0, 0.04, 1, 1))

    # a palette of 128 colours keeps the scattered constellation well under 120 kB
    buffer = io.BytesIO()
    picture.savefig(buffer, format="png", dpi=DPI)
    plt.close(picture)
    Image.open(buffer).convert("RGB").quantize(colors=PALETTE).save(path, optimize=True)
    print(f"plots: wrote {path}")


def amplitude_axis(axis, a_b=None):
    axis.set_xscale("log")
    axis.set_xlim(A_LOW * 0.9, A_HIGH * 1.1)
    axis.set_xlabel("amplitude A")
    axis.grid(True, which="both", alpha=0.3)
    if a_b is not None:
        axis.axvline(a_b, color="0.4", linestyle="--", linewidth=0.8)


def boundary_label(axis, a_b):
    axis.text(a_b * 1.04, 0.04, "$A_b$", transform=axis.get_xaxis_transform(), fontsize=8, color="0.3")


def plot_amam(inputs, corners, path, label):
    rows = 1 if len(corners) <= 2 else 2
    picture, axes = start(rows, 2, sharex=True, sharey=True)
    curve = np.geomspace(A_LOW, A_HIGH, 200)
    for axis, corner in zip(axes.ravel(), corners):
        model, amam = inputs["model"][corner], inputs["amam"][corner]
        p = model["params"]
        axis.plot(curve, pa.amam_dbm(p, curve, model["code"]), color=COLOURS[corner],
                  label=f"model, code {model['code']}")
        axis.plot(amam["amplitude"], amam["dbm"], "o", markersize=4, markerfacecolor="none",
                  color="k", label=f"amam bench, code {amam['code']}")
        axis.plot(model["amplitude"], model["transistor_dbm"], "x", markersize=5, color="tab:green",
                  label=f"model bench, code {model['transistor_code']}")
        amplitude_axis(axis, p.a_b)
        boundary_label(axis, p.a_b)
        axis.set_title(corner, fontsize=9)
        axis.legend(fontsize=6.5, loc="upper left")
    for axis in axes[:, 0]:
        axis.set_ylabel("output power (dBm)")
    for axis in axes[:-1].ravel():
        axis.set_xlabel("")
    for axis in axes.ravel()[len(corners):]:
        axis.set_visible(False)
    picture.suptitle("AM-AM: model and transistors", fontsize=10)
    finish(picture, path, label, "benches amam and model", corners)


def plot_ampm(inputs, corners, path, label):
    picture, axes = start()
    axis = axes[0, 0]
    curve = np.geomspace(A_LOW, A_HIGH, 200)
    for corner in corners:
        model = inputs["model"][corner]
        axis.plot(curve, pa.ampm_deg(model["params"], curve, model["code"]), color=COLOURS[corner],
                  label=f"{corner}, code {model['code']}")
    a_b = inputs["model"][corners[0]]["params"].a_b
    amplitude_axis(axis, a_b)
    boundary_label(axis, a_b)
    axis.set_ylabel("AM-PM (degrees, relative to A = 1)")
    axis.set_title("AM-PM of the model", fontsize=10)
    axis.legend(fontsize=8)
    finish(picture, path, label, "bench model", corners)


def plot_pout_pae(inputs, corners, path, label):
    picture, axes = start(1, 2)
    power, efficiency = axes[0]
    for corner in corners:
        amam = inputs["amam"][corner]
        power.plot(amam["amplitude"], amam["dbm"], "o-", markersize=3, color=COLOURS[corner], label=corner)
        efficiency.plot(amam["amplitude"], amam["pae_pct"], "o-", markersize=3, color=COLOURS[corner],
                        label=corner)
    for axis in (power, efficiency):
        amplitude_axis(axis)
        axis.legend(fontsize=8)
    power.set_ylabel("output power (dBm)")
    efficiency.set_ylabel("PAE (%)")
    picture.suptitle("Output power and PAE against amplitude", fontsize=10)
    finish(picture, path, label, "bench amam", corners)


def plot_calibration(calibration, path, label):
    data = calibration["data"]
    release, stop = calibration["release"], calibration["stop"]
    time = data["time"]
    inside = (time >= release) & (time <= stop)
    ns = (time - release) * 1e9
    picture, axes = start(2, 1, sharex=True, gridspec_kw={"height_ratios": (2, 1)})
    levels, logic = axes[:, 0]

    # VDET carries RF ripple, so its one-period average is drawn over the raw trace
    period = 1 / F_RF
    for name, colour in (("vdet", "tab:blue"), ("vhold", "tab:red")):
        levels.plot(ns[inside], data[name][inside], color=colour, linewidth=0.4, alpha=0.3)
        grid, average = period_average(data, name, release + period, stop, period)
        levels.plot((grid - release) * 1e9, average, color=colour, label=name.upper())
    levels.set_ylabel("V")
    levels.legend(fontsize=8, loc="upper right")
    levels.grid(True, alpha=0.3)

    threshold = calibration["threshold"]
    code = sum((data[f"code{bit}"] > threshold).astype(int) << bit for bit in range(CODE_BITS))
    logic.step(ns[inside], code[inside], where="post", color="k", label="CODE")
    logic.set_ylim(-2, 2 ** CODE_BITS + 2)
    logic.set_ylabel("CODE")
    logic.set_xlabel("time from reset release (ns)")
    logic.grid(True, alpha=0.3)
    done = logic.twinx()
    done.plot(ns[inside], (data["done"][inside] > threshold).astype(int), color="tab:green", label="DONE")
    done.set_ylim(-0.1, 1.1)
    done.set_yticks((0, 1))
    done.set_ylabel("DONE", color="tab:green")
    for axis in (levels, logic):
        axis.axvline((calibration["done"] - release) * 1e9, color="tab:green", linestyle="--", linewidth=0.8)
    final = int(code[inside][-1])
    picture.suptitle(f"Calibration: DONE {(calibration['done'] - release) * 1e9:.1f} ns after release, "
                     f"CODE {final}", fontsize=10)
    finish(picture, path, label, "bench system", CALIBRATION_CORNER)


def plot_constellation(arrays, path, label):
    picture, axes = start(1, 2, sharex=True, sharey=True)
    ideal = np.unique(np.round(arrays["ideal"], 9))
    for axis, (name, title) in zip(axes[0], (("no_pd", "without predistortion"), ("pd", "with predistortion"))):
        received = arrays[f"constellation_{name}"]
        axis.plot(received.real, received.imag, ".", markersize=1, color="tab:blue", alpha=0.4)
        axis.plot(ideal.real, ideal.imag, "+", markersize=6, markeredgewidth=0.8, color="tab:red", zorder=3)
        axis.set_title(title, fontsize=9)
        axis.set_aspect("equal")
        axis.set_xlabel("I")
        axis.grid(True, alpha=0.3)
    axes[0, 0].set_ylabel("Q")
    picture.suptitle("64-QAM OFDM on the model: received symbols (dots), ideal points (+)", fontsize=10)
    finish(picture, path, label, "bench model", OFDM_CORNER)


def plot_spectrum(arrays, path, label):
    picture, axes = start()
    axis = axes[0, 0]
    mhz = arrays["frequency_hz"] / 1e6
    for name, title, colour in (("no_pd", "without predistortion", "tab:red"),
                                ("pd", "with predistortion", "tab:blue")):
        axis.plot(mhz, arrays[f"spectrum_{name}_db"], color=colour, linewidth=0.8, label=title)
    top = max(np.max(arrays["spectrum_pd_db"]), np.max(arrays["spectrum_no_pd_db"]))
    axis.set_ylim(top - 80, top + 5)
    axis.set_xlim(mhz[0], mhz[-1])
    axis.set_xlabel("offset from the carrier (MHz)")
    axis.set_ylabel("output spectrum (dB against its peak)")
    axis.set_title("Output spectrum of the 64-QAM OFDM frame on the model", fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    finish(picture, path, label, "bench model", OFDM_CORNER)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, type=Path, help="sign-off run folder")
    parser.add_argument("--label", required=True, help="the run's name, printed in every picture")
    parser.add_argument("--out", required=True, type=Path, help="folder for the PNG files")
    parser.add_argument("--corners", default=",".join(CORNERS), help="comma list, default all four")
    parser.add_argument("--stim", type=Path, default=ROOT / "build" / "stim", help="stimulus folder")
    options = parser.parse_args(argv)

    corners = [corner for corner in options.corners.split(",") if corner]
    strangers = [corner for corner in corners if corner not in CORNERS]
    if not options.label.strip():
        print("plots: --label is empty; name the run that made the figures", file=sys.stderr)
        return 2
    if not corners or strangers:
        print(f"plots: corners must come from {', '.join(CORNERS)}", file=sys.stderr)
        return 2
    if not options.run.is_dir():
        print(f"plots: {options.run}: no such folder", file=sys.stderr)
        return 1

    try:
        inputs = collect(options.run, corners, options.stim)
        options.out.mkdir(parents=True, exist_ok=True)
        plot_amam(inputs, corners, options.out / "amam.png", options.label)
        plot_ampm(inputs, corners, options.out / "ampm.png", options.label)
        plot_pout_pae(inputs, corners, options.out / "pout_pae.png", options.label)
        if "calibration" in inputs:
            plot_calibration(inputs["calibration"], options.out / "calibration.png", options.label)
        if "ofdm" in inputs:
            plot_constellation(inputs["ofdm"], options.out / "ofdm_constellation.png", options.label)
            plot_spectrum(inputs["ofdm"], options.out / "ofdm_spectrum.png", options.label)
    except (PlotError, ParameterError, MeasureError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    # a partial corner list is for development, and what it leaves out is said
    if CALIBRATION_CORNER not in corners:
        print(f"plots: calibration.png not made: {CALIBRATION_CORNER} is not among the corners", file=sys.stderr)
    if OFDM_CORNER not in corners:
        print(f"plots: ofdm_constellation.png and ofdm_spectrum.png not made: {OFDM_CORNER} is not among "
              "the corners", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
