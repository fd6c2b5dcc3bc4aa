#!/usr/bin/env python3
"""Current density in the drawn core's wiring against the kit's electromigration limits."""
import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

import gdstk
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model_bench  # noqa: E402
from rfmeas import MeasureError, column, read_wrdata  # noqa: E402

F_RF = 2.4e9
CYCLES = 16
T_STOP = 24e-9
GDS = ROOT / "build" / "gds" / "huncasc_core.gds"
PATHS = ROOT / "build" / "gds" / "huncasc_core_paths.json"
SCHEMATIC = ROOT / "spice" / "huncasc_core.spice"
LEF = "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"

# GDS layer and datatype of each LEF layer
METALS = {"met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "met4": (71, 20), "met5": (72, 20)}
CUTS = {"mcon": (67, 44), "via": (68, 44), "via2": (69, 44), "via3": (70, 44), "via4": (71, 44)}

# wrdata columns of each current, one a half where there are two
# The switch-drain risers (sd) are judged on the cascode drain current. The cascode passes its
# half's switch channel current, while its own drain capacitance current leaves through VG and
# the body, so the drain current bounds the risers'.
PORTS = {
    "x": ("i_xp", "i_xn"),
    "sd": ("i_xp", "i_xn"),
    "d": ("i_dp", "i_dn"),
    "vss": ("i_vss",),
    "vdd": ("i_vdd",),
    "vg": ("i_vg",),
    "body": ("i_body_p", "i_body_n"),
}

# currents made from those above
DERIVED = ("gate",)
CURRENTS = tuple(PORTS) + DERIVED

SECTION_KEYS = ("name", "path", "kind", "layers", "current", "avg_share", "rms_share")
SHAPE_KEY = {"strap": "line", "via": "box"}


# kit limits

def lef_path(given=None):
    if given:
        return Path(given)
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasureError("PDK_ROOT is not set, so the kit's tech LEF can't be found")
    return Path(root) / LEF


def read_lef(path):
    """{layer: {"avg": mA/um or mA a cut, "rms": mA/um}} from the LAYER blocks of a tech LEF."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: can't read the tech LEF ({error})")
    limits = {}
    layer, body = None, []
    for line in text.splitlines():
        line = line.split("#", 1)[0].strip()
        if layer is None:
            # a LAYER line inside a VIA block ends with a semicolon and is no block
            match = re.fullmatch(r"LAYER\s+(\S+)", line)
            if match:
                layer, body = match.group(1), []
        elif re.fullmatch(rf"END\s+{re.escape(layer)}", line):
            limits[layer] = densities(path, layer, " ".join(body))
            layer = None
        else:
            body.append(line)
    if layer is not None:
        raise MeasureError(f"{path}: LAYER {layer} has no END")
    if not limits:
        raise MeasureError(f"{path}: no LAYER blocks")
    return limits


def densities(path, layer, body):
    found = {}
    for statement in body.split(";"):
        words = statement.split()
        for keyword, kind, key in (("DCCURRENTDENSITY", "AVERAGE", "avg"), ("ACCURRENTDENSITY", "RMS", "rms")):
            if words[:2] != [keyword, kind]:
                continue
            if key in found:
                raise MeasureError(f"{path}: {layer} gives {keyword} {kind} twice")
            if len(words) != 3:
                raise MeasureError(f"{path}: {layer} gives {keyword} {kind} as a table, which is not read here")
            try:
                value = float(words[2])
            except ValueError:
                raise MeasureError(f"{path}: {layer} {keyword} {kind} {words[2]!r} is not a number")
            if not math.isfinite(value) or value <= 0:
                raise MeasureError(f"{path}: {layer} {keyword} {kind} {value} is not a positive number")
            found[key] = value
    return found


def limit(limits, layer, key):
    value = limits.get(layer, {}).get(key)
    if value is None:
        what = "DCCURRENTDENSITY AVERAGE" if key == "avg" else "ACCURRENTDENSITY RMS"
        raise MeasureError(f"the tech LEF gives no {what} for {layer}")
    return value


# sections file

def number_list(value, where, key):
    if (not isinstance(value, list) or len(value) != 4
            or not all(isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) for v in value)):
        raise MeasureError(f"{where}: {key} must be four numbers (um)")
    return [float(v) for v in value]


def read_sections(path):
    """The cell's name and its checked sections, from the sections file beside the GDS."""
    path = Path(path)
    try:
        document = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: can't read the sections file ({error})")
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: not JSON ({error})")
    if not isinstance(document, dict):
        raise MeasureError(f"{path}: not a JSON object")
    cell = document.get("cell")
    entries = document.get("sections")
    if not isinstance(cell, str) or not cell:
        raise MeasureError(f"{path}: no cell name")
    if not isinstance(entries, list) or not entries:
        raise MeasureError(f"{path}: no sections")

    sections, names = [], set()
    for number, entry in enumerate(entries, start=1):
        where = f"{path}: section {number}"
        if not isinstance(entry, dict):
            raise MeasureError(f"{where}: not a JSON object")
        kind = entry.get("kind")
        if kind not in SHAPE_KEY:
            raise MeasureError(f"{where}: kind {kind!r} is neither strap nor via")
        wanted = set(SECTION_KEYS) | {SHAPE_KEY[kind]}
        missing = sorted(wanted - set(entry))
        extra = sorted(set(entry) - wanted)
        if missing:
            raise MeasureError(f"{where}: missing {', '.join(missing)}")
        if extra:
            raise MeasureError(f"{where}: unknown key {', '.join(extra)}")

        name = entry["name"]
        if not isinstance(name, str) or not name:
            raise MeasureError(f"{where}: no name")
        where = f"{path}: section {name}"
        if name in names:
            raise MeasureError(f"{where}: the name is used twice")
        names.add(name)
        if not isinstance(entry["path"], str) or not re.fullmatch(r"[A-Za-z]\w*", entry["path"]):
            raise MeasureError(f"{where}: path {entry['path']!r} must be a word of letters, digits and _")

        known = METALS if kind == "strap" else CUTS
        layers = entry["layers"]
        if not isinstance(layers, list) or not layers or len(set(map(str, layers))) != len(layers):
            raise MeasureError(f"{where}: layers must be a list of distinct names")
        for layer in layers:
            if layer not in known:
                raise MeasureError(f"{where}: unknown layer {layer!r} for a {kind} (one of {', '.join(known)})")
        if entry["current"] not in CURRENTS:
            raise MeasureError(f"{where}: unknown current {entry['current']!r} (one of {', '.join(CURRENTS)})")
        for key in ("avg_share", "rms_share"):
            share = entry[key]
            if (not isinstance(share, (int, float)) or isinstance(share, bool) or not math.isfinite(share)
                    or not 0 < share <= 1):
                raise MeasureError(f"{where}: {key} {share!r} must lie in (0, 1]")

        section = {key: entry[key] for key in SECTION_KEYS}
        shape = number_list(entry[SHAPE_KEY[kind]], where, SHAPE_KEY[kind])
        if kind == "strap":
            x0, y0, x1, y1 = shape
            if (x0 == x1) == (y0 == y1):
                raise MeasureError(f"{where}: line {shape} is neither horizontal nor vertical")
            section["line"] = shape
        else:
            x0, y0, x1, y1 = shape
            if x0 == x1 or y0 == y1:
                raise MeasureError(f"{where}: box {shape} has no area")
            section["box"] = [min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)]
        sections.append(section)
    return cell, sections


# layout

def read_layout(path, name):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such GDS; run make layout")
    try:
        library = gdstk.read_gds(str(path))
    except (OSError, RuntimeError, ValueError) as error:
        raise MeasureError(f"{path}: not a readable GDS ({error})")
    for cell in library.cells:
        if cell.name == name:
            return cell
    raise MeasureError(f"{path}: no cell {name}")


class Layout:
    """The flattened cell, merged one layer at a time as it is asked for."""

    def __init__(self, cell):
        self.cell = cell
        self.merged = {}

    def polygons(self, layer):
        if layer not in self.merged:
            number, datatype = {**METALS, **CUTS}[layer]
            shapes = self.cell.get_polygons(layer=number, datatype=datatype)
            self.merged[layer] = gdstk.boolean(shapes, [], "or", precision=1e-4) if shapes else []
        return self.merged[layer]


def width_on_line(polygons, line):
    """Length of a horizontal or vertical line that lies inside the polygons."""
    x0, y0, x1, y1 = line
    if x0 == x1:
        at, low, high, axis = x0, min(y0, y1), max(y0, y1), 1
    else:
        at, low, high, axis = y0, min(x0, x1), max(x0, x1), 0
    total = 0.0
    for polygon in polygons:
        points = np.asarray(polygon.points)
        along, across = points[:, axis], points[:, 1 - axis]
        along_next, across_next = np.roll(along, -1), np.roll(across, -1)
        # half-open on each edge, so a vertex on the line is crossed once
        edge = (np.minimum(across, across_next) <= at) & (at < np.maximum(across, across_next))
        hits = along[edge] + (at - across[edge]) * (along_next[edge] - along[edge]) / (across_next[edge] - across[edge])
        hits = np.sort(hits)
        for start, stop in zip(hits[0::2], hits[1::2]):
            total += max(0.0, min(stop, high) - max(start, low))
    return total


def cuts_in_box(polygons, box):
    x0, y0, x1, y1 = box
    count = 0
    for polygon in polygons:
        (left, bottom), (right, top) = polygon.bounding_box()
        centre_x, centre_y = (left + right) / 2, (bottom + top) / 2
        if x0 <= centre_x <= x1 and y0 <= centre_y <= y1:
            count += 1
    return count


def measure(sections, layout, limits):
    """Width or cuts of every section on each of its layers, and its capacity in mA."""
    measured = []
    for section in sections:
        layers = section["layers"]
        if section["kind"] == "strap":
            sizes = {layer: width_on_line(layout.polygons(layer), section["line"]) for layer in layers}
            capacity_avg = sum(sizes[layer] * limit(limits, layer, "avg") for layer in layers)
            capacity_rms = sum(sizes[layer] * limit(limits, layer, "rms") for layer in layers)
        else:
            sizes = {layer: cuts_in_box(layout.polygons(layer), section["box"]) for layer in layers}
            # the cut layers of a stack are in series, so the weakest one sets the capacity
            capacity_avg = min(sizes[layer] * limit(limits, layer, "avg") for layer in layers)
            capacity_rms = None
        for layer, size in sizes.items():
            if size <= 0:
                what = "no width" if section["kind"] == "strap" else "no cuts"
                raise MeasureError(f"section {section['name']}: {what} on {layer}")
        measured.append({**section, "sizes": sizes, "capacity_avg": capacity_avg, "capacity_rms": capacity_rms})
    return measured


# currents

def window_figures(data, name, start, stop):
    """Absolute mean and RMS of a column over [start, stop], taking it as linear between samples."""
    time, values = data["time"], column(data, name)
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"{name} covers {time[0]:.4g} to {time[-1]:.4g} s, not {start:.4g} to {stop:.4g} s")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    step = np.diff(t)
    first, last = v[:-1], v[1:]
    duration = stop - start
    average = float(np.sum(step * (first + last) / 2)) / duration
    square = float(np.sum(step * (first * first + first * last + last * last) / 3)) / duration
    return abs(average), math.sqrt(square)


def port_currents(data):
    """{current: (average, RMS) in mA} over the last CYCLES RF periods before T_STOP."""
    stop = T_STOP
    start = stop - CYCLES / F_RF
    figures = {}
    for name, columns in PORTS.items():
        each = [window_figures(data, col, start, stop) for col in columns]
        # the worse half of each figure, taken apart for the average and the RMS
        figures[name] = (1e3 * max(a for a, _ in each), 1e3 * max(r for _, r in each))

    # A half's switch gates take their charge from VDD and return it to VSS, so VDD's current
    # bounds the charging pulses and the discharge adds as much again.
    average, rms = figures["vdd"]
    figures["gate"] = (average, math.sqrt(2.0) * rms)
    return figures


# judgement

def judge(measured, currents):
    rows = []
    for section in measured:
        average, rms = currents[section["current"]]
        load_avg = average * section["avg_share"]
        load_rms = rms * section["rms_share"]
        ratio = load_avg / section["capacity_avg"]
        if section["kind"] == "strap":
            ratio = max(ratio, load_rms / section["capacity_rms"])
        rows.append({**section, "load_avg": load_avg, "load_rms": load_rms, "ratio": ratio})
    return rows


def worst_by_path(rows):
    worst = {}
    for row in rows:
        worst[row["path"]] = max(worst.get(row["path"], 0.0), row["ratio"])
    return worst


def table(rows):
    lines = [f"{'section':<28} {'layers':<12} {'size':<18} {'current':<8} {'avg mA x share':<16} "
             f"{'rms mA x share':<16} {'limit avg/rms mA':<18} ratio"]
    for row in rows:
        if row["kind"] == "strap":
            size = " + ".join(f"{row['sizes'][layer]:.3f}" for layer in row["layers"]) + " um"
            rms = f"{row['load_rms'] / row['rms_share']:.3g} x {row['rms_share']:g}"
            capacity = f"{row['capacity_avg']:.3g} / {row['capacity_rms']:.3g}"
        else:
            size = " + ".join(f"{row['sizes'][layer]}" for layer in row["layers"]) + " cuts"
            rms = "-"
            capacity = f"{row['capacity_avg']:.3g} / -"
        average = f"{row['load_avg'] / row['avg_share']:.3g} x {row['avg_share']:g}"
        lines.append(f"{row['name']:<28} {'+'.join(row['layers']):<12} {size:<18} {row['current']:<8} "
                     f"{average:<16} {rms:<16} {capacity:<18} {row['ratio']:.3g}")
    return lines


def cascode_junction(path=SCHEMATIC):
    """Drain area (um^2) and perimeter (um) of one half's cascode, from the core's schematic."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: can't read ({error})")
    text = re.sub(r"\n\+", " ", text)
    found = [line for line in text.splitlines() if line.split()[:1] == ["xcas"]]
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} cascode instances (xcas), not one")
    values = dict(re.findall(r"\b(ad|pd)=(\S+)", found[0]))
    try:
        return float(values["ad"]), float(values["pd"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: the cascode's ad and pd are not both plain numbers")


def simulate():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    area, perimeter = cascode_junction()
    run = folder / "em"
    run.mkdir(parents=True, exist_ok=True)
    (run / "junction.inc").write_text(f".param junction_area={area} junction_perimeter={perimeter}\n")
    run, _ = model_bench.simulate("em", folder, ROOT / "benches")
    return run / "em.txt"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default=str(GDS))
    parser.add_argument("--paths", default=str(PATHS), help="the sections file written beside the GDS")
    parser.add_argument("--currents", help="wrdata file of an earlier run of this bench, used in place of a simulation")
    parser.add_argument("--lef", help="tech LEF (default: the kit's sky130_fd_sc_hd nominal one)")
    args = parser.parse_args(argv[1:])

    try:
        limits = read_lef(lef_path(args.lef))
        cell, sections = read_sections(args.paths)
        measured = measure(sections, Layout(read_layout(args.gds, cell)), limits)
        currents = port_currents(read_wrdata(args.currents or simulate()))
        rows = judge(measured, currents)
    except MeasureError as error:
        print(f"em: {error}", file=sys.stderr)
        return 1

    figures = {}
    for name, (average, rms) in currents.items():
        figures[f"em_{name}_avg_ma"] = average
        figures[f"em_{name}_rms_ma"] = rms
    worst = worst_by_path(rows)
    for path, ratio in worst.items():
        figures[f"em_{path}_ratio"] = ratio
    figures["worst_ratio"] = max(worst.values())
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"em: {name} is not a number", file=sys.stderr)
            return 1

    for line in table(rows):
        print(line)
    if any(row["kind"] == "via" for row in rows):
        print("note: the tech LEF gives no RMS limit for cuts, so vias are judged on the average current alone")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
