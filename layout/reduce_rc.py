#!/usr/bin/env python3
"""Reduces a resistance extraction to the finger-merged devices and one resistor for each terminal group."""

import argparse
import sys
from collections import defaultdict

import numpy as np

from merge_fingers import NetlistError, logical_lines, parse_device

PREFIX = "Rx"


def net_of(node):
    """The net a node of Magic's resistance network belongs to (NET__piece, or NET itself)."""
    return node.split("__")[0].lower()


def read_rc(text):
    """Ports, fingers and resistors of a flat resistance extraction."""
    ports, fingers, resistors = None, [], []
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            ports = [word.lower() for word in words[2:]]
        elif head.startswith("x"):
            fingers.append(parse_device(line))
        elif head.startswith("r"):
            if len(words) < 4:
                raise NetlistError(f"too few fields in '{line}'")
            try:
                value = float(words[3])
            except ValueError:
                raise NetlistError(f"unreadable value in '{line}'")
            if value <= 0:
                raise NetlistError(f"resistor of {value} ohm in '{line}'")
            resistors.append((words[1], words[2], value))
    if ports is None:
        raise NetlistError("no .subckt line")
    if not fingers:
        raise NetlistError("no device")
    if not resistors:
        raise NetlistError("no resistor; is this a resistance extraction?")
    return ports, fingers, resistors


def group_key(device):
    """The merged device a finger belongs to: model, length, gate and bulk nets and both channel nets."""
    ends = tuple(sorted((net_of(device["drain"]), net_of(device["source"]))))
    return (device["model"], round(device["values"]["l"], 6), net_of(device["gate"]), net_of(device["bulk"]), ends)


def terminal_groups(fingers):
    """{(group, net): set of finger terminal nodes} for the channel ends and the gate of every group."""
    groups = defaultdict(set)
    for finger in fingers:
        key = group_key(finger)
        for role in ("drain", "source", "gate"):
            node = finger[role]
            groups[(key, net_of(node))].add(node)
    return groups


class Mesh:
    """The resistors of one net, as a conductance matrix."""

    def __init__(self, resistors):
        self.resistors = resistors
        self.index = {}
        for a, b, _ in resistors:
            for node in (a, b):
                self.index.setdefault(node, len(self.index))
        size = len(self.index)
        self.matrix = np.zeros((size, size))
        for a, b, value in resistors:
            i, j, g = self.index[a], self.index[b], 1.0 / value
            self.matrix[i, i] += g
            self.matrix[j, j] += g
            self.matrix[i, j] -= g
            self.matrix[j, i] -= g

    def solve(self, sources, sinks, ground):
        """Node voltages for 1 A spread evenly over sources (and out of sinks)."""
        current = np.zeros(len(self.index))
        for nodes, sign in ((sources, 1.0), (sinks, -1.0)):
            for node in nodes:
                current[self.index[node]] += sign / len(nodes)
        keep = [i for i in range(len(self.index)) if i != self.index[ground]]
        voltage = np.zeros(len(self.index))
        voltage[keep] = np.linalg.solve(self.matrix[np.ix_(keep, keep)], current[keep])
        return voltage

    def level(self, voltage, nodes, terminals=None):
        """Mean voltage of a group's terminals or, given every terminal of the net, the voltage
        where the group's current enters the wiring, weighted by that current."""
        if terminals is None:
            return float(np.mean([voltage[self.index[n]] for n in nodes]))
        mine = set(nodes)
        weighted = total = 0.0
        for a, b, value in self.resistors:
            for inner, outer in ((a, b), (b, a)):
                if inner in mine and outer not in terminals:
                    flow = (voltage[self.index[inner]] - voltage[self.index[outer]]) / value
                    weighted += flow * voltage[self.index[outer]]
                    total += flow
        if abs(total) < 1e-9:
            raise NetlistError(f"no current leaves the terminals {sorted(mine)[:3]} into the wiring")
        return weighted / total


def reduce(rc_text, wiring_only=False):
    """{(group, net): ohm}: each terminal group's resistance to its net's port, or to the net's
    first group where the net has no port. With wiring_only, from where the group's current
    enters the wiring, which leaves out the resistors from each finger terminal to its stripe."""
    ports, fingers, resistors = read_rc(rc_text)
    by_net = defaultdict(list)
    for a, b, value in resistors:
        if net_of(a) != net_of(b):
            raise NetlistError(f"resistor from {a} to {b} joins two nets")
        by_net[net_of(a)].append((a, b, value))

    groups = terminal_groups(fingers)
    every = set().union(*groups.values()) if wiring_only else None
    result = {}
    for net, pieces in sorted(by_net.items()):
        mesh = Mesh(pieces)
        members = sorted((key, nodes) for key, nodes in groups.items() if key[1] == net)
        members = [(key, [n for n in nodes if n in mesh.index]) for key, nodes in members]
        members = [(key, nodes) for key, nodes in members if nodes]
        if not members:
            continue
        port = next((node for node in mesh.index if node.lower() == net and net in ports), None)
        if port is not None:
            for key, nodes in members:
                result[key] = mesh.level(mesh.solve(nodes, [], port), nodes, every)
        else:
            (hub, hub_nodes), rest = members[0], members[1:]
            result[hub] = 0.0
            for key, nodes in rest:
                voltage = mesh.solve(nodes, hub_nodes, hub_nodes[0])
                result[key] = mesh.level(voltage, nodes, every) - mesh.level(voltage, hub_nodes, every)
    return result


def collapse(rc_text):
    """The resistance extraction with every piece of a net joined into the net: its resistors
    dropped and its capacitors kept, ready for the finger merge."""
    out = []
    for line in logical_lines(rc_text):
        words = line.split()
        head = words[0][:1].upper() if words else ""
        if head == "R":
            continue
        if head == "X":
            words[1:5] = [node.split("__")[0] for node in words[1:5]]
        elif head == "C":
            if len(words) < 4:
                raise NetlistError(f"too few fields in '{line}'")
            words[1:3] = [node.split("__")[0] for node in words[1:3]]
            if words[1].lower() == words[2].lower():
                continue
        out.append(" ".join(words) if head in ("X", "C") else line)
    return "\n".join(out) + "\n"


def apply(merged_text, resistance):
    """The merged netlist with each device terminal moved behind its group's resistor."""
    out, added, used = [], [], set()
    for line in logical_lines(merged_text):
        words = line.split()
        if words and words[0][:1].upper() == "X":
            device = parse_device(line)
            key = group_key(device)
            nodes = {}
            for role in ("drain", "gate", "source"):
                net = device[role]
                found = resistance.get((key, net.lower()))
                if found:
                    node = f"{net}__{words[0].lower()}{role[0]}"
                    added.append(f"{PREFIX}{len(added)} {node} {net} {found:.6g}")
                    used.add((key, net.lower()))
                    nodes[role] = node
                else:
                    nodes[role] = net
            words[1], words[2], words[3] = nodes["drain"], nodes["gate"], nodes["source"]
            line = " ".join(words)
        if words and words[0].lower() == ".ends":
            out.extend(added)
        out.append(line)
    missing = [key for key, value in resistance.items() if value and key not in used]
    if missing:
        raise NetlistError(f"{len(missing)} terminal groups have no merged device, first {missing[0]}")
    return "\n".join(out) + "\n", len(added)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("rc", help="the flat resistance extraction")
    parser.add_argument("merged", help="the finger-merged capacitance extraction of the same layout")
    parser.add_argument("out")
    args = parser.parse_args()
    try:
        with open(args.rc) as handle:
            resistance = reduce(handle.read())
        with open(args.merged) as handle:
            text, count = apply(handle.read(), resistance)
    except (NetlistError, OSError, np.linalg.LinAlgError) as error:
        sys.exit(f"reduce_rc: {error}")
    with open(args.out, "w") as handle:
        handle.write(text)
    values = [value for value in resistance.values() if value]
    print(f"{count} terminal resistors, {min(values):.3g} to {max(values):.3g} ohm, in {args.out}")


if __name__ == "__main__":
    main()
