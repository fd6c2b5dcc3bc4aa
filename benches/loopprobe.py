#!/usr/bin/env python3
"""Loop gain, unity-gain frequency and phase margin from a closed-loop probe (Tian's method)."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rfmeas import MeasureError, read_table  # noqa: E402

SIDES = ("out", "in")


def read_ac(path):
    """Complex columns of an .ac run's wrdata file, each vector in a real and an imaginary column
    under the same name."""
    header, data = read_table(path, "frequency")
    names = header[1::2]
    if len(header) % 2 != 1 or header[1::2] != header[2::2]:
        raise MeasureError(f"{path}: header is not frequency and pairs of real and imaginary columns")
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequency is not positive and rising")
    columns = {"frequency": frequency}
    for index, name in enumerate(names):
        columns[name] = data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
    return columns


def column(run, name, path):
    if name not in run:
        raise MeasureError(f"{path}: column {name} is missing")
    return run[name]


def loop_gain(voltage_run, current_run, side="out", paths=("voltage run", "current run")):
    """T from the two runs; side is where the current source injects, next to vprobe's - or + end.

    vprobe sits in series with its + end on the loop's input side. The voltage run puts 1 V on it,
    the current run 1 A on the current source, and probe_i is vprobe's branch current, which flows
    from the input side to the output side through the source. Both runs see the loop at its own
    operating point, so no impedance on either side is assumed.
    """
    if side not in SIDES:
        raise MeasureError(f"injection side {side!r} is neither 'out' nor 'in'")
    frequency = voltage_run["frequency"]
    if len(current_run["frequency"]) != len(frequency) or \
            not np.allclose(current_run["frequency"], frequency, rtol=1e-9):
        raise MeasureError(f"{paths[0]} and {paths[1]} do not share a frequency grid")

    # The probe's own step tells the two runs apart, so a swapped or stale file fails here.
    out_v = column(voltage_run, "probe_out", paths[0])
    in_v = column(voltage_run, "probe_in", paths[0])
    if not np.allclose(in_v - out_v, 1.0, atol=1e-6):
        raise MeasureError(f"{paths[0]}: probe_in - probe_out is not the 1 V injected")
    step = column(current_run, "probe_in", paths[1]) - column(current_run, "probe_out", paths[1])
    if not np.allclose(step, 0.0, atol=1e-6):
        raise MeasureError(f"{paths[1]}: the probe carries a voltage step, so this is not the current run")

    # Middlebrook's return ratios, Tv = -v_out/v_in and Ti = i_out/i_in, with i_out and i_in
    # flowing from the probe into either side. T = (Tv Ti - 1)/(Tv + Ti + 2) is used multiplied
    # through by i_in, because i_in falls to nearly nothing when the input side is a gate.
    through = -column(current_run, "probe_i", paths[1])
    if side == "out":
        current_in = through
        current_out = 1.0 - through
    else:
        current_in = 1.0 + through
        current_out = -through
    voltage_ratio = -out_v / in_v
    denominator = voltage_ratio * current_in + current_out + 2.0 * current_in
    if np.any(np.abs(denominator) == 0):
        raise MeasureError("the loop gain has a pole on the frequency grid")
    return frequency, (voltage_ratio * current_out - current_in) / denominator


def phase_margin(frequency, gain):
    """Unity-gain frequency (the first fall through 0 dB) and the lowest margin of every fall.

    The phase is unwrapped from the lowest frequency, where a negative loop has T near +1 times
    its DC gain, so the margin is 180 deg plus the phase at the crossing.
    """
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise MeasureError("the loop gain is zero at a point of the sweep")
    decibels = 20 * np.log10(magnitude)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360.0 * np.round(phase[0] / 360.0)
    if abs(phase[0]) > 90.0:
        raise MeasureError(f"the loop is positive at {frequency[0]:.4g} Hz (phase {phase[0]:.1f} deg)")
    if decibels[0] <= 0:
        raise MeasureError(f"the loop gain is below unity at {frequency[0]:.4g} Hz")
    if decibels[-1] >= 0:
        raise MeasureError(f"the loop gain is still above unity at {frequency[-1]:.4g} Hz")

    falls = np.nonzero((decibels[:-1] > 0) & (decibels[1:] <= 0))[0]
    crossings = []
    for index in falls:
        fraction = decibels[index] / (decibels[index] - decibels[index + 1])
        log_f = np.log10(frequency[index]) + fraction * np.log10(frequency[index + 1] / frequency[index])
        at_unity = phase[index] + fraction * (phase[index + 1] - phase[index])
        crossings.append((10 ** log_f, 180.0 + at_unity))
    return crossings[0][0], min(margin for _, margin in crossings), len(crossings)


def broken_loop(voltage_run, path):
    """The cross-check: T = -v(out)/v(in) of the copy opened by the inductor."""
    gain = -column(voltage_run, "break_out", path) / column(voltage_run, "break_in", path)
    return voltage_run["frequency"], gain


def measure(folder, levels, side="out"):
    """Figures over the levels; the lower margin and the lower unity-gain frequency count."""
    if not levels:
        raise MeasureError("no level given")
    folder = Path(folder)
    results = []
    for level in levels:
        voltage_path = folder / f"probe_v_{level}.txt"
        current_path = folder / f"probe_i_{level}.txt"
        voltage_run = read_ac(voltage_path)
        current_run = read_ac(current_path)
        frequency, gain = loop_gain(voltage_run, current_run, side, (voltage_path, current_path))
        ugf, margin, count = phase_margin(frequency, gain)
        # The inductor's sweep turns to noise at some corners, crossing unity many times, and is
        # then left out rather than read as a margin.
        try:
            _, break_margin, break_count = phase_margin(*broken_loop(voltage_run, voltage_path))
            break_note = None
            if break_count > 1:
                break_margin, break_note = None, f"{break_count} unity crossings"
        except MeasureError as error:
            break_margin, break_note = None, str(error)
        results.append({"level": level, "ugf": ugf, "margin": margin, "count": count,
                        "break_margin": break_margin, "break_note": break_note})
    return results


def main(argv):
    if len(argv) < 2:
        print("usage: loopprobe.py LEVEL...", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        results = measure(folder, argv[1:])
    except MeasureError as error:
        print(f"loopprobe: {error}", file=sys.stderr)
        return 1

    for result in results:
        line = (f"loopprobe: VG {result['level']} V, {result['margin']:.2f} deg at "
                f"{result['ugf'] / 1e6:.2f} MHz")
        if result["count"] > 1:
            line += f", lowest of {result['count']} unity crossings"
        if result["break_margin"] is None:
            line += f"; loop-broken cross-check not measured ({result['break_note']})"
        else:
            line += f"; loop-broken cross-check {result['break_margin']:.2f} deg"
        print(line)
    print(f"pm_deg = {min(result['margin'] for result in results):.6g}")
    print(f"ugf_mhz = {min(result['ugf'] for result in results) / 1e6:.6g}")

    # The cross-check is printed only when every level gave one, since a lower margin over part
    # of the levels would read as the whole.
    breaks = [result["break_margin"] for result in results]
    if all(margin is not None for margin in breaks):
        print(f"pm_break_deg = {min(breaks):.6g}")
    else:
        print("loopprobe: pm_break_deg not printed, the loop-broken .ac gave no margin at some level")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
