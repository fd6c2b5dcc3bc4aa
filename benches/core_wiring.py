#!/usr/bin/env python3
"""core_ron on the core's resistance extraction with the device terminals' own resistors shorted."""
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "layout"))

import model_bench  # noqa: E402
from merge_fingers import NetlistError, logical_lines  # noqa: E402
from rfmeas import MeasureError  # noqa: E402

# Magic joins each finger's source and drain terminal to its net through a resistor of its own
# (16 to 90 ohm here, growing with the terminal's distance along the unit). We short those, so
# that the figure moves with the drawn wiring alone.
SHORT_OHM = 1e-4
FIGURES = ("ron_p_ohm", "ron_n_ohm", "ron_ohm")


def terminals(lines):
    """Nodes on a device's drain, gate, source or bulk."""
    nodes = set()
    for line in lines:
        if line[:1].upper() == "X":
            words = line.split()
            if len(words) < 6:
                raise NetlistError(f"too few fields in '{line}'")
            nodes.update(words[1:5])
    if not nodes:
        raise NetlistError("no device in the netlist")
    return nodes


def short_terminals(text):
    """The netlist with every resistor that ends on a device terminal shorted, and their count."""
    lines = logical_lines(text)
    ends = terminals(lines)
    shorted, out = 0, []
    for line in lines:
        if line[:1].upper() == "R":
            words = line.split()
            if len(words) < 4:
                raise NetlistError(f"too few fields in '{line}'")
            try:
                float(words[3])
            except ValueError:
                raise NetlistError(f"unreadable value in '{line}'")
            if words[1] in ends or words[2] in ends:
                words[3] = f"{SHORT_OHM:g}"
                shorted += 1
                line = " ".join(words)
        out.append(line)
    if not shorted:
        raise NetlistError("no resistor ends on a device terminal; is this a resistance extraction?")
    return "\n".join(out) + "\n", shorted


def figures(log):
    """The deck's ron figures, each printed once as 'name = number'."""
    found = {}
    for name in FIGURES:
        values = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", log, re.M)
        if len(values) != 1:
            raise MeasureError(f"{name} printed {len(values)} times, not once")
        found[name] = float(values[0])
    return found


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise MeasureError("SIGNOFF_NETLIST must be set; run through signoff")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    text, shorted = short_terminals(Path(netlist).read_text())
    wiring = folder / "wiring.spice"
    wiring.write_text(text)
    print(f"core_wiring: {shorted} terminal resistors shorted")
    _, log = model_bench.simulate("core", folder, ROOT / "benches", str(wiring.resolve()))
    for name, value in figures(log).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, NetlistError, OSError) as error:
        sys.exit(f"core_wiring: {error}")
