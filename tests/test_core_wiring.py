import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import core_wiring  # noqa: E402
from merge_fingers import NetlistError  # noqa: E402
from rfmeas import MeasureError  # noqa: E402

NETLIST = """* two fingers and their wiring
.subckt cell D G S B
X0 d__t1 G s__t2 B sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1 as=1 pd=4 ps=4
X1 d__t3 G s__t4 B sky130_fd_pr__nfet_01v8
+ w=5 l=0.15 ad=1 as=1 pd=4 ps=4
Rw1 d__n1 d__t1 48.5
Rw2 d__n1 d__t3 16.25
Rw3 D d__n1 0.25
Rw4 s__t2 s__n2 30
Rw5 s__t4 s__n2 30
Rw6 s__n2 S 0.5
C1 D 0 1f
C2 d__n1 s__n2 2f
.ends cell
"""


def group_resistors(text):
    return {tuple(line.split()[1:3]): float(line.split()[3]) for line in text.splitlines()
            if line.startswith("Rx")}


def test_wiring_netlist_keeps_only_the_wiring():
    # the terminals' own 16 to 48 ohm are left out: 0.25 ohm of drain and 0.5 ohm of source wiring
    text, count = core_wiring.wiring_netlist(NETLIST)
    assert count == 2
    values = group_resistors(text)
    assert values[("d__x0d", "d")] == pytest.approx(0.25)
    assert values[("s__x0s", "s")] == pytest.approx(0.5)
    devices = [line for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == 1 and "nf=2" in devices[0]
    assert "C1 D 0 1f" in text
    assert "C2 d s 2f" in text


def test_drain_and_source_wiring_not_swapped():
    text, _ = core_wiring.wiring_netlist(NETLIST.replace("Rw3 D d__n1 0.25", "Rw3 D d__n1 0.75"))
    values = group_resistors(text)
    assert values[("d__x0d", "d")] == pytest.approx(0.75)
    assert values[("s__x0s", "s")] == pytest.approx(0.5)


def test_capacitance_only_netlist_is_refused():
    plain = "\n".join(line for line in NETLIST.splitlines() if not line.startswith("R")) + "\n"
    with pytest.raises(NetlistError, match="no resistor"):
        core_wiring.wiring_netlist(plain)


def test_netlist_without_devices_is_refused():
    with pytest.raises(NetlistError, match="no transistor"):
        core_wiring.wiring_netlist(".subckt cell D S\nR1 D D__n1 1\n.ends cell\n")


def test_garbled_resistor_is_refused():
    with pytest.raises(NetlistError, match="unreadable"):
        core_wiring.wiring_netlist(NETLIST.replace("Rw3 D d__n1 0.25", "Rw3 D d__n1 ohm"))
    with pytest.raises(NetlistError, match="too few"):
        core_wiring.wiring_netlist(NETLIST.replace("Rw3 D d__n1 0.25", "Rw3 D"))


LOG = """core: transient done
ron_p_ohm = 21.6051
ron_n_ohm = 21.5698
ron_ohm = 21.6051
"""


def test_figures_read_once_each():
    assert core_wiring.figures(LOG) == {"ron_p_ohm": 21.6051, "ron_n_ohm": 21.5698, "ron_ohm": 21.6051}


def test_missing_or_repeated_figure_fails():
    with pytest.raises(MeasureError, match="ron_n_ohm printed 0"):
        core_wiring.figures(LOG.replace("ron_n_ohm", "ron_x_ohm"))
    with pytest.raises(MeasureError, match="ron_ohm printed 2"):
        core_wiring.figures(LOG + "ron_ohm = 3\n")


def test_run_outside_signoff_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="SIGNOFF_NETLIST"):
        core_wiring.main()
