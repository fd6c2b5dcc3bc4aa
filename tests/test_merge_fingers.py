import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import merge_fingers  # noqa: E402

# two fingers of one device sharing the drain d, a third finger written source first,
# and a lone finger of another device
FINGERS = [
    "X0 d g s b nch ad=0.3 pd=2.6 as=0.5 ps=3.0 w=1 l=0.15",
    "X1 s g d b nch ad=0.4 pd=2.8 as=0.3 ps=2.6 w=1 l=0.15",
    "X2 d g s b nch ad=0.2 pd=2.4 as=0.6 ps=3.2 w=1.5 l=0.15",
    "X3 y a s b nch ad=0.1 pd=1.0 as=0.1 ps=1.0 w=0.5 l=0.15",
]
CAPACITORS = ["C0 d s 1.5e-15", "C1 d b 2e-16"]


def netlist(lines):
    return "* extracted\n.subckt cell d g s y a b\n" + "\n".join(lines) + "\n.ends\n"


def devices(text):
    return sorted(line.split(None, 1)[1] for line in text.splitlines() if line.startswith("X"))


def test_known_answer():
    merged, count = merge_fingers.merge_netlist(netlist(FINGERS + CAPACITORS))
    assert count == 4
    assert devices(merged) == [
        "d g s b nch w=3.5 l=0.15 nf=3 ad=0.8 as=1.5 pd=7.6 ps=9",
        "y a s b nch w=0.5 l=0.15 nf=1 ad=0.1 as=0.1 pd=1 ps=1",
    ]
    for line in CAPACITORS:
        assert line in merged.splitlines()


def test_both_orders():
    forward, _ = merge_fingers.merge_netlist(netlist(FINGERS + CAPACITORS))
    backward, _ = merge_fingers.merge_netlist(netlist(FINGERS[::-1] + CAPACITORS))
    assert devices(forward) == devices(backward)


def test_other_length_stays_apart():
    longer = FINGERS[0].replace("l=0.15", "l=0.5")
    merged, _ = merge_fingers.merge_netlist(netlist([longer] + FINGERS[1:3]))
    assert len(devices(merged)) == 2


@pytest.mark.parametrize("text", [
    netlist([FINGERS[0].replace("ad=0.3", "ad=zero")]),
    netlist([FINGERS[0].replace(" ps=3.0", "")]),
    netlist(["X0 d g s"]),
    netlist(CAPACITORS),
    "X0 d g s b nch ad=1 pd=1 as=1 ps=1 w=1 l=0.15\n",
    netlist(FINGERS) + netlist(FINGERS),
])
def test_garbled_input_fails(text):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge_netlist(text)


def test_command_fails_on_garbled_file(tmp_path):
    source = tmp_path / "bad.spice"
    source.write_text(netlist(["X0 d g s b nch w=1"]))
    with pytest.raises(SystemExit) as caught:
        sys.argv = ["merge_fingers.py", str(source), str(tmp_path / "out.spice")]
        merge_fingers.main()
    assert caught.value.code != 0
    assert not (tmp_path / "out.spice").exists()
