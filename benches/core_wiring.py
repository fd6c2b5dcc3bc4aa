#!/usr/bin/env python3
"""core_ron on the core's resistance extraction without the resistors from each finger terminal to its stripe."""
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "layout"))

import model_bench  # noqa: E402
import reduce_rc  # noqa: E402
from merge_fingers import NetlistError, merge_netlist  # noqa: E402
from rfmeas import MeasureError  # noqa: E402

# Magic joins each finger's source and drain terminal to its stripe through a resistor of its own
# (16 to 90 ohm here, growing with the terminal's distance along the unit). We take each terminal
# group's resistance from where its current enters the wiring, so that the figure moves with the
# drawn wiring alone, and simulate the finger-merged core with it, as the whole-circuit benches do.
FIGURES = ("ron_p_ohm", "ron_n_ohm", "ron_ohm")


def wiring_netlist(text):
    """The finger-merged core with each terminal group's wiring resistance."""
    merged, _ = merge_netlist(reduce_rc.collapse(text))
    reduced, count = reduce_rc.apply(merged, reduce_rc.reduce(text, wiring_only=True))
    return reduced, count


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
    text, count = wiring_netlist(Path(netlist).read_text())
    wiring = folder / "wiring.spice"
    wiring.write_text(text)
    print(f"core_wiring: {count} terminal group resistors")
    _, log = model_bench.simulate("core", folder, ROOT / "benches", str(wiring.resolve()))
    for name, value in figures(log).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, NetlistError, OSError, np.linalg.LinAlgError) as error:
        sys.exit(f"core_wiring: {error}")
