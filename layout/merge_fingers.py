#!/usr/bin/env python3
"""Merges the parallel fingers of an extracted netlist into one device each."""

import argparse
import re
import sys

PARAMETER = re.compile(r"^([a-z]+)=([-+0-9.eE]+)$")
JUNCTIONS = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def logical_lines(text):
    """Lines with SPICE continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_device(line):
    words = line.split()
    if len(words) < 6:
        raise NetlistError(f"too few fields in '{line}'")
    name, drain, gate, source, bulk, model = words[:6]
    values = {}
    for word in words[6:]:
        match = PARAMETER.match(word.lower())
        if not match:
            raise NetlistError(f"unreadable parameter '{word}' in '{line}'")
        values[match.group(1)] = float(match.group(2))
    missing = [key for key in ("w", "l") + JUNCTIONS if key not in values]
    if missing:
        raise NetlistError(f"{name} has no {', '.join(missing)}")
    return {"name": name, "drain": drain, "gate": gate, "source": source, "bulk": bulk,
            "model": model, "values": values}


def merge(devices):
    """One device for each group of fingers sharing gate, bulk, model, length and both channel ends."""
    groups = {}
    for device in devices:
        ends = tuple(sorted((device["drain"], device["source"])))
        key = (device["model"], device["gate"], device["bulk"], ends, device["values"]["l"])
        groups.setdefault(key, []).append(device)

    merged = []
    for (model, gate, bulk, ends, length), fingers in sorted(groups.items()):
        # the drain is the end off the bulk net, else the one more fingers call drain
        votes = {end: sum(1 for f in fingers if f["drain"] == end) for end in ends}
        drain = max(ends, key=lambda end: (end != bulk, votes[end], end == ends[0]))
        source = ends[1] if drain == ends[0] else ends[0]
        totals = {"w": 0.0, "nf": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        for finger in fingers:
            values = finger["values"]
            totals["w"] += values["w"]
            totals["nf"] += values.get("nf", 1.0)
            same = finger["drain"] == drain
            totals["ad"] += values["ad"] if same else values["as"]
            totals["as"] += values["as"] if same else values["ad"]
            totals["pd"] += values["pd"] if same else values["ps"]
            totals["ps"] += values["ps"] if same else values["pd"]
        merged.append({"drain": drain, "gate": gate, "source": source, "bulk": bulk, "model": model,
                       "l": length, **totals})
    return merged


def format_device(index, device):
    numbers = " ".join(f"{key}={device[key]:.6g}" for key in ("w", "l", "nf") + JUNCTIONS)
    nodes = f"{device['drain']} {device['gate']} {device['source']} {device['bulk']}"
    return f"X{index} {nodes} {device['model']} {numbers}"


def merge_netlist(text):
    lines = logical_lines(text)
    opened = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt")]
    closed = [i for i, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(opened) != 1 or len(closed) != 1 or closed[0] < opened[0]:
        raise NetlistError("expected exactly one .subckt ... .ends block")

    body = lines[opened[0] + 1:closed[0]]
    devices = [parse_device(line) for line in body if line[:1] in ("X", "x", "M", "m")]
    if not devices:
        raise NetlistError("the netlist holds no transistor")
    others = [line for line in body if line[:1] not in ("X", "x", "M", "m")]
    for line in others:
        if line.strip() and line[:1] not in ("C", "c", "R", "r", "*"):
            raise NetlistError(f"unexpected line '{line}'")

    out = lines[:opened[0] + 1]
    out += [format_device(i, device) for i, device in enumerate(merge(devices))]
    out += others
    out += lines[closed[0]:]
    return "\n".join(out) + "\n", len(devices)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("out")
    args = parser.parse_args()
    with open(args.netlist) as handle:
        text = handle.read()
    try:
        merged, fingers = merge_netlist(text)
    except NetlistError as error:
        sys.exit(f"merge_fingers: {args.netlist}: {error}")
    with open(args.out, "w") as handle:
        handle.write(merged)
    print(f"{fingers} fingers merged into {merged.count(chr(10) + 'X')} devices in {args.out}")


if __name__ == "__main__":
    main()
