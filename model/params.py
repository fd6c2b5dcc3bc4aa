"""Parameter file of the huncasc model, as written by the block runs at one corner."""
import json
import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np


class ParameterError(Exception):
    pass


NUMBER = "number"
TABLE = "table"
GRID = "grid"
TEXT = "text"

SCHEMA = {
    "generator": TEXT,
    "corner": TEXT,
    "constants": {
        "f_rf_hz": NUMBER, "a_b": NUMBER, "pw_s_ps": NUMBER, "v_span_v": NUMBER,
        "vrefh_v": NUMBER, "r_load_ohm": NUMBER, "code_bits": NUMBER,
    },
    "drv": {"pw_in_ps": TABLE, "pw_out_ps": TABLE},
    "core_master": {"pw_ps": TABLE, "vout_v": TABLE, "phase_deg": TABLE},
    "core_slave": {"vg_v": TABLE, "vout_v": TABLE, "phase_deg": TABLE},
    "core_master_vg": {"vg_v": TABLE, "pw_ps": TABLE, "vout_v": GRID, "phase_deg": GRID},
    "buffer": {
        "vb_v": NUMBER, "gain": NUMBER, "offset_v": NUMBER, "lead_ns": NUMBER,
        "dead_ns": NUMBER, "tau_ns": NUMBER, "slew_up_v_per_ns": NUMBER,
        "slew_down_v_per_ns": NUMBER,
    },
    "detector": {"vout_v": TABLE, "vdet_v": TABLE, "noise_v_rms": NUMBER},
    "comparator": {"offset_v": NUMBER},
}

# abscissa first, then the columns that must match its length
TABLES = {
    "drv": ("pw_in_ps", "pw_out_ps"),
    "core_master": ("pw_ps", "vout_v", "phase_deg"),
    "core_slave": ("vg_v", "vout_v", "phase_deg"),
    "detector": ("vout_v", "vdet_v"),
}

POSITIVE_COLUMNS = [
    ("drv", "pw_out_ps"), ("core_master", "vout_v"), ("core_slave", "vout_v"),
    ("detector", "vout_v"),
]

POSITIVE_NUMBERS = [
    ("constants", "f_rf_hz"), ("constants", "a_b"), ("constants", "pw_s_ps"),
    ("constants", "v_span_v"), ("constants", "vrefh_v"), ("constants", "r_load_ohm"),
    ("buffer", "gain"), ("buffer", "slew_up_v_per_ns"), ("buffer", "slew_down_v_per_ns"),
]

NON_NEGATIVE_NUMBERS = [
    ("buffer", "lead_ns"), ("buffer", "dead_ns"), ("buffer", "tau_ns"),
    ("detector", "noise_v_rms"),
]


@dataclass(frozen=True)
class Params:
    generator: str
    corner: str
    f_rf_hz: float
    a_b: float
    pw_s_ps: float
    v_span_v: float
    vrefh_v: float
    r_load_ohm: float
    code_bits: int
    drv_in_ps: np.ndarray
    drv_out_ps: np.ndarray
    master_pw_ps: np.ndarray
    master_vout_v: np.ndarray
    master_phase_deg: np.ndarray
    slave_vg_v: np.ndarray
    slave_vout_v: np.ndarray
    slave_phase_deg: np.ndarray
    grid_vg_v: np.ndarray
    grid_pw_ps: np.ndarray
    grid_vout_v: np.ndarray
    grid_phase_deg: np.ndarray
    vb_v: float
    buffer_gain: float
    buffer_offset_v: float
    lead_ns: float
    dead_ns: float
    tau_ns: float
    slew_up_v_per_ns: float
    slew_down_v_per_ns: float
    det_vout_v: np.ndarray
    det_vdet_v: np.ndarray
    det_noise_v_rms: float
    cmp_offset_v: float

    @property
    def period_ps(self):
        return 1e12 / self.f_rf_hz

    @property
    def codes(self):
        return 2 ** self.code_bits

    def but(self, **changes):
        """A copy with some fields changed, for what-if runs."""
        return replace(self, **changes)


def _check(node, schema, where):
    if not isinstance(node, dict):
        raise ParameterError(f"{where or 'file'}: expected an object")
    for key, kind in schema.items():
        name = f"{where}.{key}" if where else key
        if key not in node:
            raise ParameterError(f"missing key {name}")
        value = node[key]
        if isinstance(kind, dict):
            _check(value, kind, name)
        elif kind == TEXT:
            if not isinstance(value, str):
                raise ParameterError(f"{name}: expected text")
        elif kind == NUMBER:
            _number(value, name)
        elif kind == GRID:
            if not isinstance(value, list) or len(value) < 2:
                raise ParameterError(f"{name}: expected a list of two rows or more")
            for i, row in enumerate(value):
                _list(row, f"{name}[{i}]")
        else:
            _list(value, name)


def _list(value, name):
    if not isinstance(value, list) or len(value) < 2:
        raise ParameterError(f"{name}: expected a list of two numbers or more")
    for i, item in enumerate(value):
        _number(item, f"{name}[{i}]")


def _number(value, name):
    # bool is an int in Python, and JSON true must not pass as 1
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{name}: expected a number, got {value!r}")
    if not math.isfinite(value):
        raise ParameterError(f"{name}: {value} is not finite")


def from_dict(data):
    """Validated parameters from the parsed JSON; raises ParameterError."""
    _check(data, SCHEMA, "")

    for group, columns in TABLES.items():
        abscissa = columns[0]
        length = len(data[group][abscissa])
        for column in columns[1:]:
            if len(data[group][column]) != length:
                raise ParameterError(f"{group}.{column} has {len(data[group][column])} values, "
                                     f"{group}.{abscissa} has {length}")
        if np.any(np.diff(data[group][abscissa]) <= 0):
            raise ParameterError(f"{group}.{abscissa} is not strictly ascending")

    grid = data["core_master_vg"]
    for key in ("vg_v", "pw_ps"):
        if np.any(np.diff(grid[key]) <= 0):
            raise ParameterError(f"core_master_vg.{key} is not strictly ascending")
    for key in ("vout_v", "phase_deg"):
        shape = [len(row) for row in grid[key]]
        if shape != [len(grid["pw_ps"])] * len(grid["vg_v"]):
            raise ParameterError(f"core_master_vg.{key} must have a row of {len(grid['pw_ps'])} "
                                 f"values for each of the {len(grid['vg_v'])} VG levels")
    if min(min(row) for row in grid["vout_v"]) <= 0:
        raise ParameterError("core_master_vg.vout_v has a value at or below zero")
    if grid["vg_v"][-1] >= data["constants"]["vrefh_v"]:
        raise ParameterError("core_master_vg.vg_v must lie below constants.vrefh_v")

    for group, key in POSITIVE_COLUMNS:
        if min(data[group][key]) <= 0:
            raise ParameterError(f"{group}.{key} has a value at or below zero")
    for group, key in POSITIVE_NUMBERS:
        if data[group][key] <= 0:
            raise ParameterError(f"{group}.{key} must be above zero")
    for group, key in NON_NEGATIVE_NUMBERS:
        if data[group][key] < 0:
            raise ParameterError(f"{group}.{key} must not be negative")
    constants = data["constants"]
    if constants["a_b"] >= 1:
        raise ParameterError("constants.a_b must lie below 1")
    bits = constants["code_bits"]
    if bits != int(bits) or not 1 <= bits <= 16:
        raise ParameterError(f"constants.code_bits must be a whole number from 1 to 16, got {bits}")

    def array(group, key):
        return np.array(data[group][key], dtype=float)

    buffer = data["buffer"]
    return Params(
        generator=data["generator"],
        corner=data["corner"],
        f_rf_hz=float(constants["f_rf_hz"]),
        a_b=float(constants["a_b"]),
        pw_s_ps=float(constants["pw_s_ps"]),
        v_span_v=float(constants["v_span_v"]),
        vrefh_v=float(constants["vrefh_v"]),
        r_load_ohm=float(constants["r_load_ohm"]),
        code_bits=int(bits),
        drv_in_ps=array("drv", "pw_in_ps"),
        drv_out_ps=array("drv", "pw_out_ps"),
        master_pw_ps=array("core_master", "pw_ps"),
        master_vout_v=array("core_master", "vout_v"),
        master_phase_deg=array("core_master", "phase_deg"),
        slave_vg_v=array("core_slave", "vg_v"),
        slave_vout_v=array("core_slave", "vout_v"),
        slave_phase_deg=array("core_slave", "phase_deg"),
        grid_vg_v=array("core_master_vg", "vg_v"),
        grid_pw_ps=array("core_master_vg", "pw_ps"),
        grid_vout_v=array("core_master_vg", "vout_v"),
        grid_phase_deg=array("core_master_vg", "phase_deg"),
        vb_v=float(buffer["vb_v"]),
        buffer_gain=float(buffer["gain"]),
        buffer_offset_v=float(buffer["offset_v"]),
        lead_ns=float(buffer["lead_ns"]),
        dead_ns=float(buffer["dead_ns"]),
        tau_ns=float(buffer["tau_ns"]),
        slew_up_v_per_ns=float(buffer["slew_up_v_per_ns"]),
        slew_down_v_per_ns=float(buffer["slew_down_v_per_ns"]),
        det_vout_v=array("detector", "vout_v"),
        det_vdet_v=array("detector", "vdet_v"),
        det_noise_v_rms=float(data["detector"]["noise_v_rms"]),
        cmp_offset_v=float(data["comparator"]["offset_v"]),
    )


def load(path):
    """Parameters from a JSON file; raises ParameterError with the reason."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such file")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path}: not valid JSON ({error})")
    try:
        return from_dict(data)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}")
