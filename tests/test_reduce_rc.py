import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import reduce_rc  # noqa: E402
from merge_fingers import NetlistError  # noqa: E402

JUNCTIONS = "ad=1 as=1 pd=4 ps=4"

# two switch fingers from D to S, and a second device whose source is the switch's drain net
RC = f"""* a resistance extraction
.subckt cell D G S
X0 mid__t1 G S__t2 S nfet w=5 l=0.15 {JUNCTIONS}
X1 mid__t3 G S__t4 S nfet w=5 l=0.15 {JUNCTIONS}
X2 D__t5 G mid__t6 S hv w=10 l=0.5 {JUNCTIONS}
X3 D__t7 G mid__t8 S hv w=10 l=0.5 {JUNCTIONS}
R1 S S__t2 2
R2 S S__t4 4
R3 mid__t1 mid__n1 1
R4 mid__t3 mid__n1 1
R5 mid__n1 mid__t6 3
R6 mid__n1 mid__t8 3
R7 D D__t5 0.5
R8 D D__t7 0.5
.ends cell
"""

MERGED = f"""* the same cell merged
.subckt cell D G S
X0 mid G S S nfet w=10 l=0.15 nf=2 {JUNCTIONS}
X1 D G mid S hv w=20 l=0.5 nf=2 {JUNCTIONS}
C0 mid S 1f
.ends cell
"""


def resistors(text):
    return {tuple(line.split()[1:3]): float(line.split()[3])
            for line in text.splitlines() if line.startswith(reduce_rc.PREFIX)}


def test_port_net_gives_mean_terminal_resistance():
    # 1 A split evenly: the terminals sit at 1 V and 2 V, so 1.5 ohm
    result = reduce_rc.reduce(RC)
    switch = ("nfet", 0.15, "g", "s", ("mid", "s"))
    assert result[(switch, "s")] == pytest.approx(1.5)


def test_inner_net_gives_resistance_between_groups():
    # +1 A into the switch drains, -1 A out of the hv sources: 0.5 ohm then 1.5 ohm
    result = reduce_rc.reduce(RC)
    switch = ("nfet", 0.15, "g", "s", ("mid", "s"))
    cascode = ("hv", 0.5, "g", "s", ("d", "mid"))
    # the first group in sorted order is the net's hub and keeps no resistor
    assert result[(cascode, "mid")] == 0.0
    assert result[(switch, "mid")] == pytest.approx(2.0)
    assert result[(cascode, "d")] == pytest.approx(0.25)


def test_merged_devices_moved_behind_their_resistors():
    text, count = reduce_rc.apply(MERGED, reduce_rc.reduce(RC))
    assert count == 3
    values = resistors(text)
    assert values[("S__x0s", "S")] == pytest.approx(1.5)
    assert values[("mid__x0d", "mid")] == pytest.approx(2.0)
    assert values[("D__x1d", "D")] == pytest.approx(0.25)
    assert "X0 mid__x0d G S__x0s S nfet" in text
    assert "X1 D__x1d G mid S hv" in text
    assert "C0 mid S 1f" in text
    assert text.index(reduce_rc.PREFIX + "0") < text.index(".ends")


def test_unequal_terminals_in_either_order():
    swapped = RC.replace("R1 S S__t2 2", "R1 S S__t2 4").replace("R2 S S__t4 4", "R2 S S__t4 2")
    switch = ("nfet", 0.15, "g", "s", ("mid", "s"))
    assert reduce_rc.reduce(swapped)[(switch, "s")] == pytest.approx(reduce_rc.reduce(RC)[(switch, "s")])


def test_capacitance_only_extraction_is_refused():
    plain = "\n".join(line for line in RC.splitlines() if not line.startswith("R")) + "\n"
    with pytest.raises(NetlistError, match="no resistor"):
        reduce_rc.reduce(plain)


def test_garbled_inputs_are_refused():
    with pytest.raises(NetlistError, match="unreadable"):
        reduce_rc.reduce(RC.replace("R7 D D__t5 0.5", "R7 D D__t5 half"))
    with pytest.raises(NetlistError, match="joins two nets"):
        reduce_rc.reduce(RC.replace("R7 D D__t5 0.5", "R7 D mid__t5 0.5"))
    with pytest.raises(NetlistError, match="subckt"):
        reduce_rc.reduce(RC.replace(".subckt cell D G S", ""))


def test_group_missing_from_merged_netlist_fails():
    with pytest.raises(NetlistError, match="no merged device"):
        reduce_rc.apply(MERGED.replace("X1 D G mid S hv", "X1 D G mid S other"), reduce_rc.reduce(RC))


def test_wiring_only_starts_where_the_current_enters_the_wiring():
    # the sources reach S through a shared 0.7 ohm wire: 2.2 ohm in all, 0.7 ohm of wiring
    wired = RC.replace("R1 S S__t2 2", "R1 S__n5 S__t2 2").replace("R2 S S__t4 4", "R2 S__n5 S__t4 4")
    wired = wired.replace("R8 D D__t7 0.5", "R8 D D__t7 0.5\nR9 S__n5 S 0.7")
    switch = ("nfet", 0.15, "g", "s", ("mid", "s"))
    cascode = ("hv", 0.5, "g", "s", ("d", "mid"))
    assert reduce_rc.reduce(wired)[(switch, "s")] == pytest.approx(2.2)
    wiring = reduce_rc.reduce(wired, wiring_only=True)
    assert wiring[(switch, "s")] == pytest.approx(0.7)
    # every resistor on the inner net and the drains ends on a terminal, so no wiring is left
    assert wiring[(switch, "mid")] == pytest.approx(0.0)
    assert wiring[(cascode, "d")] == pytest.approx(0.0, abs=1e-12)

