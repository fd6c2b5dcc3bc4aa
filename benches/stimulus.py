#!/usr/bin/env python3
"""Baseband stimulus for the whole-circuit decks: PWL pulse streams, envelope, mode, reset and clock.

Writes DECK.inc (ngspice sources, each through its source resistance) and DECK.json (the schedule
that benches/rfmeas.py measures against) for every schedule below.
"""
import json
import math
import sys
from pathlib import Path

F_RF = 2.4e9
T_RF = 1.0 / F_RF
A_B = 0.5
PW_S = 185e-12
V_SPAN = 1.0
EDGE = 25e-12
CYCLES = 16

R_STREAM = 100.0
R_CLOCK = 100.0
R_LOGIC = 1000.0
R_ENV = 20.0
CLK_EDGE = 100e-12
CLK_FIRST_FALL = 1.0e-9
ASSERT = 0.1e-9
# RST_N rises just after a CLK falling edge, the slowest case: the synchroniser then waits almost a
# whole period for its first edge.
RELEASE = 1.2e-9
# the first level starts this long after the expected DONE
AFTER_DONE = 0.4e-9


def pulse_width(amplitude):
    """Master-mode width, PW = A T / 2."""
    return amplitude * T_RF / 2.0


def envelope_offset(amplitude):
    """VENV above VB: (A / A_b) V_SPAN below the boundary, V_SPAN at and above it."""
    return min(amplitude / A_B, 1.0) * V_SPAN


class Schedule:
    """Segments of constant amplitude and mode after a calibration at A_b."""

    def __init__(self, name, clk_divide, segments, mismatch_last=None):
        self.name = name
        self.clk_period = clk_divide * T_RF
        self.t_done = self.falling_edge_after(RELEASE, 10)
        self.segments = []
        t = self.t_done + AFTER_DONE
        for label, amplitude, mode, length in segments:
            self.segments.append((label, amplitude, mode, t, t + length))
            t += length
        self.t_stop = t
        # a mismatch sample may stop after this segment
        self.mismatch_last = mismatch_last
        self.t_stop_mismatch = None
        if mismatch_last is not None:
            names = [segment[0] for segment in self.segments]
            if mismatch_last not in names:
                raise ValueError(f"{name}: no segment {mismatch_last}")
            self.t_stop_mismatch = self.segments[names.index(mismatch_last)][4]

    def falling_edge_after(self, t, count):
        first_fall = CLK_FIRST_FALL + CLK_EDGE / 2
        k = math.floor((t - first_fall) / self.clk_period) + 1
        return first_fall + (k + count - 1) * self.clk_period

    def state_at(self, t):
        """Amplitude and MODE at time t. Calibration runs at A_b; MODE is already set for the
        first level after it, since ctrl ignores MODE until DONE."""
        if not self.segments or t < self.segments[0][3]:
            first_mode = self.segments[0][2] if self.segments else 0
            return A_B, first_mode
        for _, amplitude, mode, start, stop in self.segments:
            if start <= t < stop:
                return amplitude, mode
        return self.segments[-1][1], self.segments[-1][2]

    def windows(self):
        rows = []
        for label, amplitude, mode, start, stop in self.segments:
            rows.append({
                "name": label,
                "amplitude": amplitude,
                "mode": "slave" if mode else "master",
                "start_ns": (stop - CYCLES * T_RF) * 1e9,
                "stop_ns": stop * 1e9,
            })
        return rows


def stream_points(widths, offset, t_stop):
    """PWL points of one pulse stream; pulses narrower than an edge vanish, as in the baseband."""
    points = [(0.0, 0.0)]
    k = 0
    while True:
        centre = k * T_RF + offset
        if centre + T_RF / 2 > t_stop:
            break
        width = widths(centre)
        if width > EDGE:
            start = centre - width / 2 - EDGE / 2
            stop = centre + width / 2 - EDGE / 2
            points += [(start, 0.0), (start + EDGE, 1.0), (stop, 1.0), (stop + EDGE, 0.0)]
        k += 1
    points.append((t_stop, 0.0))
    return points


def staircase_points(values, t_stop, edge):
    """PWL points of a piecewise-constant level list [(t, value), ...]."""
    points = [(0.0, values[0][1])]
    for t, value in values[1:]:
        points += [(t, points[-1][1]), (t + edge, value)]
    points.append((t_stop, points[-1][1]))
    return points


def pwl(name, plus, minus, points, logic):
    """A PWL source; logic levels 0 and 1 become 0 and {vdd}, other values are volts."""
    body = []
    for t, v in points:
        level = ("{vdd}" if v else "0") if logic else f"{v:.6g}"
        body.append(f"{t * 1e12:.3f}p {level}")
    lines = [f"{name} {plus} {minus} PWL("]
    for i in range(0, len(body), 6):
        lines.append("+ " + " ".join(body[i:i + 6]))
    lines.append("+ )")
    return "\n".join(lines)


def stream_sources(master, slave, t_stop):
    """The four pulse streams, each a PWL source behind its source resistance."""
    lines = []
    for label, widths, offset in (("pwm_p", master, T_RF / 4), ("pwm_n", master, 3 * T_RF / 4),
                                  ("pws_p", slave, T_RF / 4), ("pws_n", slave, 3 * T_RF / 4)):
        lines.append(pwl(f"v{label}", f"{label}_s", "0", stream_points(widths, offset, t_stop), True))
        lines.append(f"r{label} {label}_s {label} {R_STREAM:g}")
    return lines


def clock_source(period):
    """CLK, high for a quarter of its period, starting in its high phase."""
    low = 0.75 * period - CLK_EDGE
    return ["* CLK starts in its high phase",
            f"vclk clk_s 0 PULSE({{vdd}} 0 {CLK_FIRST_FALL * 1e9:.4f}n {CLK_EDGE * 1e12:g}p "
            f"{CLK_EDGE * 1e12:g}p {low * 1e9:.4f}n {period * 1e9:.4f}n)",
            f"rclk clk_s clk {R_CLOCK:g}"]


def write(schedule, folder):
    sched = schedule
    mode_changes = [(0.0, sched.state_at(0.0)[1])]
    envelope = [(0.0, envelope_offset(A_B))]
    for label, amplitude, mode, start, stop in sched.segments:
        mode_changes.append((start, mode))
        envelope.append((start, envelope_offset(amplitude)))

    # Only the stream that the mux selects is driven, and the other is held low, which removes
    # half the source breakpoints of a long run. Around the edge where SLAVE rises both run for
    # two RF cycles, so the mux never switches onto a held stream.
    calibrating = lambda t: not sched.segments or t < sched.segments[0][3]
    t_slave = sched.falling_edge_after(RELEASE, 3)

    def master(t):
        amplitude, mode = sched.state_at(t)
        if calibrating(t):
            return pulse_width(amplitude) if t < t_slave + 2 * T_RF else 0.0
        return pulse_width(amplitude) if not mode else 0.0

    def slave(t):
        if calibrating(t):
            return PW_S if t > t_slave - 2 * T_RF else 0.0
        return PW_S if sched.state_at(t)[1] else 0.0

    text = [f"* {sched.name} stimulus, written by benches/stimulus.py; do not edit"]
    text += stream_sources(master, slave, sched.t_stop)
    text += clock_source(sched.clk_period)
    # Reset is asserted with an edge: Icarus runs an asynchronous reset branch on the falling edge
    # only, so RST_N low from the first instant would leave every flop unknown.
    reset = [(0.0, 1), (ASSERT, 0), (RELEASE, 1)]
    text.append(pwl("vrst", "rst_n_s", "0", staircase_points(reset, sched.t_stop, 100e-12), True))
    text.append(f"rrst rst_n_s rst_n {R_LOGIC:g}")
    text.append(pwl("vmode", "mode_s", "0", staircase_points(mode_changes, sched.t_stop, 100e-12), True))
    text.append(f"rmode mode_s mode {R_LOGIC:g}")
    text.append("* envelope, stacked on the VB source so that it follows the trim")
    text.append(pwl("venvofs", "venv_s", "vbsrc", staircase_points(envelope, sched.t_stop, 100e-12), False))
    text.append(f"renv venv_s venv {R_ENV:g}")
    text.append(f".param t_stop={sched.t_stop * 1e9:.4f}n")
    if sched.t_stop_mismatch is not None:
        text.append(f".param t_stop_mismatch={sched.t_stop_mismatch * 1e9:.4f}n")
    (folder / f"{sched.name}.inc").write_text("\n".join(text) + "\n")

    info = {
        "generator": "benches/stimulus.py",
        "f_rf_hz": F_RF,
        "cycles": CYCLES,
        "release_ns": RELEASE * 1e9,
        "done_expected_ns": sched.t_done * 1e9,
        "t_stop_ns": sched.t_stop * 1e9,
        "clk_period_ns": sched.clk_period * 1e9,
        "windows": sched.windows(),
    }
    if sched.mismatch_last is not None:
        names = [window["name"] for window in info["windows"]]
        info["mismatch_windows"] = names[:names.index(sched.mismatch_last) + 1]
        info["t_stop_mismatch_ns"] = sched.t_stop_mismatch * 1e9
    (folder / f"{sched.name}.json").write_text(json.dumps(info, indent=1) + "\n")


# power-up: supplies ramp, then RF from rest at A = 1 with reset held, a drop to A_b, the start of a
# calibration and a reset in the middle of its search
POWERUP_CLK_START = 290e-9
POWERUP_RF_START = 300e-9
POWERUP_AB_START = 322.5e-9
POWERUP_CYCLE_OFFSET = 3


def write_powerup(folder):
    clk_period = 32 * T_RF
    first_fall = POWERUP_CLK_START + 0.25 * clk_period + CLK_EDGE / 2
    release = first_fall + POWERUP_CYCLE_OFFSET * clk_period + 0.2e-9
    # The third decision has been taken when reset is asserted again: SLAVE at the third falling
    # edge, a settle cycle, then three decisions.
    abort = release + 7 * clk_period - 2e-9
    t_stop = abort + 25e-9

    def master(t):
        if t < POWERUP_RF_START:
            return 0.0
        return pulse_width(1.0 if t < POWERUP_AB_START else A_B)

    def slave(t):
        return PW_S if t >= POWERUP_RF_START else 0.0

    low = 0.75 * clk_period - CLK_EDGE
    text = ["* powerup stimulus, written by benches/stimulus.py; do not edit"]
    text += stream_sources(master, slave, t_stop)
    text.append("* CLK starts in its high phase once VDD is up")
    text.append(f"vclk clk_s 0 PULSE(0 {{vdd}} {POWERUP_CLK_START * 1e9:.4f}n {CLK_EDGE * 1e12:g}p "
                f"{CLK_EDGE * 1e12:g}p {low * 1e9:.4f}n {clk_period * 1e9:.4f}n)")
    text.append(f"rclk clk_s clk {R_CLOCK:g}")
    reset = [(0.0, 1), (ASSERT, 0), (release, 1), (abort, 0)]
    text.append(pwl("vrst", "rst_n_s", "0", staircase_points(reset, t_stop, 100e-12), True))
    text.append(f"rrst rst_n_s rst_n {R_LOGIC:g}")
    text.append("vmode mode_s 0 0")
    text.append(f"rmode mode_s mode {R_LOGIC:g}")
    envelope = [(0.0, 0.0), (POWERUP_RF_START - 5e-9, envelope_offset(1.0))]
    text.append(pwl("venvofs", "venv_s", "vbsrc", staircase_points(envelope, t_stop, 1e-9), False))
    text.append(f"renv venv_s venv {R_ENV:g}")
    text.append(f".param t_rf={POWERUP_RF_START * 1e9:.4f}n t_ab={POWERUP_AB_START * 1e9:.4f}n")
    text.append(f".param t_release={release * 1e9:.4f}n t_abort={abort * 1e9:.4f}n t_stop={t_stop * 1e9:.4f}n")
    (folder / "powerup.inc").write_text("\n".join(text) + "\n")


# Settling deck: ctrl's schedule without ctrl. The bench drives CODE, SLAVE and HOLD itself and holds
# every trial code for two strobes. The first trial waits one more cycle after SLAVE rises, as
# in the search. The codes are a search toward code 52, where the system deck finds the crossing
# at tt, then a 10 and a 63 LSB step.
SETTLE_CODES = [32, 48, 56, 52, 54, 53, 63, 0]
SETTLE_SEARCH = 6
SETTLE_LSB_CODES = (52, 56)
R_CTRL = 500.0
CTRL_EDGE = 50e-12
# a ctrl output moves this long after the middle of the CLK edge (bridges and logic)
CTRL_DELAY = 15e-12


def write_settle(folder):
    sched = Schedule("settle", 32, [])
    period = sched.clk_period
    fall = lambda count: sched.falling_edge_after(RELEASE, count) + CTRL_DELAY
    t_hold = fall(2) + 0.75 * period
    t_slave = fall(3)
    trials = []
    t = t_slave
    for index, code in enumerate(SETTLE_CODES):
        cycles = 3 if index == 0 else 2
        trials.append({"code": code, "kind": "search" if index < SETTLE_SEARCH else "stress",
                       "start_ns": t * 1e9, "stop_ns": (t + cycles * period) * 1e9})
        t += cycles * period
    t_stop = t - CTRL_DELAY - 0.5e-9

    text = ["* settle stimulus, written by benches/stimulus.py; do not edit"]
    text += stream_sources(lambda t: pulse_width(A_B), lambda t: PW_S, t_stop)
    text += clock_source(period)
    text.append("* ctrl outputs")
    hold = [(0.0, 1), (t_hold, 0)]
    slave = [(0.0, 0), (t_slave, 1)]
    text.append(pwl("vhold", "hold_s", "0", staircase_points(hold, t_stop, CTRL_EDGE), True))
    text.append(f"rhold hold_s hold {R_CTRL:g}")
    text.append(pwl("vslave", "slave_s", "0", staircase_points(slave, t_stop, CTRL_EDGE), True))
    text.append(f"rslave slave_s slave {R_CTRL:g}")
    for bit in range(5, -1, -1):
        levels = [(0.0, (32 >> bit) & 1)]
        for trial in trials[1:]:
            levels.append((trial["start_ns"] * 1e-9, (trial["code"] >> bit) & 1))
        text.append(pwl(f"vcode{bit}", f"code{bit}_s", "0", staircase_points(levels, t_stop, CTRL_EDGE), True))
        text.append(f"rcode{bit} code{bit}_s code{bit} {R_CTRL:g}")
    text.append("* envelope at A_b, stacked on the VB source so that it follows the trim")
    text.append(f"venvofs venv_s vbsrc {envelope_offset(A_B):g}")
    text.append(f"renv venv_s venv {R_ENV:g}")
    text.append(f".param t_stop={t_stop * 1e9:.4f}n")
    (folder / "settle.inc").write_text("\n".join(text) + "\n")

    info = {
        "generator": "benches/stimulus.py",
        "f_rf_hz": F_RF,
        "cycles": CYCLES,
        "clk_period_ns": period * 1e9,
        "hold_open_ns": t_hold * 1e9,
        "slave_rise_ns": t_slave * 1e9,
        "t_stop_ns": t_stop * 1e9,
        "v_span_v": envelope_offset(A_B),
        "lsb_codes": list(SETTLE_LSB_CODES),
        "trials": trials,
    }
    (folder / "settle.json").write_text(json.dumps(info, indent=1) + "\n")


# Core deck of the model: drv, core and match without the DAC, the buffer and the logic. The bench
# sets SLAVE and VG itself. Slave levels run first, from VG near the top of the string down to VB,
# then the master widths from A = 1 down to just below A_b, all at VREFH.
MODEL_TAPS = [1.55, 1.0, 0.8, 0.62, 0.47, 0.35, 0.25, 0.17, 0.11, 0.065, 0.035, 0.015, 0.0]
MODEL_WIDTHS = [1.0, 0.93, 0.86, 0.79, 0.72, 0.64, 0.57, 0.5, 0.45]
MODEL_CYCLES = 6
MODEL_FIRST = 8e-9
MODEL_SLAVE_STEP = 4e-9
MODEL_MASTER_STEP = 4e-9

# Master widths with VG held below VREFH, for the output while VG slews up after a mode change.
# Both ends of the master range at four taps above VB, in an order that moves VG 0.35 V at most
# a step. A slew after a mode change starts near VB + 0.7 V, so the rows are closest above it.
MODEL_GRID_TAPS = [1.05, 0.875, 0.7, 0.35]
MODEL_GRID_WIDTHS = [1.0, 0.5]
MODEL_GRID_STEP = 5e-9


def model_core_levels():
    levels = []
    t = 0.0
    for k, tap in enumerate(MODEL_TAPS):
        length = MODEL_FIRST if k == 0 else MODEL_SLAVE_STEP
        levels.append({"mode": "slave", "tap_v": tap * V_SPAN, "amplitude": None,
                       "start": t, "stop": t + length})
        t += length
    # SLAVE falls between two pulses of the P half, as the gate does after a MODE change
    t_master = (math.floor(t / T_RF) + 1) * T_RF
    levels[-1]["stop"] = t_master
    t = t_master
    for k, amplitude in enumerate(MODEL_WIDTHS):
        # the first master level starts from the slave output at VB, nearly from rest
        length = MODEL_FIRST if k == 0 else MODEL_MASTER_STEP
        levels.append({"mode": "master", "tap_v": None, "amplitude": amplitude,
                       "start": t, "stop": t + length})
        t += length

    for k, amplitude in enumerate(MODEL_GRID_WIDTHS):
        taps = MODEL_GRID_TAPS if k % 2 == 0 else MODEL_GRID_TAPS[::-1]
        for tap in taps:
            levels.append({"mode": "master", "tap_v": tap * V_SPAN, "amplitude": amplitude,
                           "start": t, "stop": t + MODEL_GRID_STEP})
            t += MODEL_GRID_STEP
    return levels, t_master


def write_model_core(folder):
    levels, t_master = model_core_levels()
    # a short tail, so the last window ends inside the run
    t_stop = levels[-1]["stop"] + 0.1e-9

    def level_at(t):
        for level in levels:
            if level["start"] <= t < level["stop"]:
                return level
        return levels[-1]

    def master(t):
        level = level_at(t)
        return pulse_width(level["amplitude"]) if level["mode"] == "master" else 0.0

    def slave(t):
        return PW_S if level_at(t)["mode"] == "slave" else 0.0

    text = ["* model_core stimulus, written by benches/stimulus.py; do not edit"]
    text += stream_sources(master, slave, t_stop)
    select = [(0.0, 1), (t_master, 0)]
    text.append(pwl("vslave", "slave_s", "0", staircase_points(select, t_stop, CTRL_EDGE), True))
    text.append(f"rslave slave_s slave {R_CTRL:g}")
    on_tap = [(level["start"], level["tap_v"] is not None) for level in levels]
    on_tap = [step for k, step in enumerate(on_tap) if k == 0 or step[1] != on_tap[k - 1][1]]
    text.append("* VG from the tap when high, from VREFH when low")
    text.append(pwl("vtapsel", "tapsel", "0", staircase_points(on_tap, t_stop, CTRL_EDGE), True))
    taps = [(level["start"], level["tap_v"]) for level in levels if level["tap_v"] is not None]
    text.append("* VG above VB, stacked on the VB source so that it follows the trim")
    text.append(pwl("vtap", "tap_s", "vbsrc", staircase_points(taps, t_stop, 100e-12), False))
    text.append(f".param t_stop={t_stop * 1e9:.4f}n t_master={t_master * 1e9:.4f}n")
    (folder / "model_core.inc").write_text("\n".join(text) + "\n")

    windows = []
    for level in levels:
        windows.append({"mode": level["mode"], "tap_v": level["tap_v"], "amplitude": level["amplitude"],
                        "pw_in_ps": (pulse_width(level["amplitude"]) if level["mode"] == "master"
                                     else PW_S) * 1e12,
                        "start_ns": (level["stop"] - MODEL_CYCLES * T_RF) * 1e9,
                        "stop_ns": level["stop"] * 1e9})
    info = {"generator": "benches/stimulus.py", "f_rf_hz": F_RF, "cycles": MODEL_CYCLES,
            "t_stop_ns": t_stop * 1e9, "t_master_ns": t_master * 1e9, "windows": windows}
    (folder / "model_core.json").write_text(json.dumps(info, indent=1) + "\n")


def amam_amplitudes(count=12, floor=0.02):
    return [floor ** (k / (count - 1)) for k in range(count)]


def amam_schedule(name, count):
    """A calibration, then the slave amplitudes from A_b down and the master ones from A_b up."""
    levels = amam_amplitudes(count)
    slave_levels = sorted((a for a in levels if a < A_B), reverse=True)
    master_levels = sorted(a for a in levels if a >= A_B)
    # The first master level waits for VG to slew up to VREFH; the last one only for the PA.
    master_lengths = [15e-9] + [10e-9] * (len(master_levels) - 1)
    return Schedule(name, 32,
                    [(f"a{a:.4f}", a, 1, 12e-9) for a in slave_levels]
                    + [(f"a{a:.4f}", a, 0, length) for a, length in zip(master_levels, master_lengths)])


def schedules():
    # Both levels of the boundary step come straight after calibration, so a mismatch sample, on
    # which only the step is judged, stops there. VG slews up to VREFH for the master level and
    # back down for the slave ones, and each level waits for the buffer's settling tail as well.
    system = Schedule("system", 32, [
        ("ab_slave", A_B, 1, 10e-9),
        ("ab_master", A_B, 0, 20e-9),
        ("a1_master", 1.0, 0, 11e-9),
        ("ab4_slave", A_B / 4, 1, 22e-9),
        ("ab16_slave", A_B / 16, 1, 13e-9),
    ], mismatch_last="ab_master")

    # the amam bench's twelve amplitudes, and the eight of the model's comparison
    amam = amam_schedule("amam", 12)
    model_amam = amam_schedule("model_amam", 8)
    return [system, amam, model_amam]


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: stimulus.py OUTPUT_FOLDER")
    folder = Path(argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for schedule in schedules():
        write(schedule, folder)
    write_powerup(folder)
    write_settle(folder)
    write_model_core(folder)


if __name__ == "__main__":
    main(sys.argv)
