import json
import math
import sys
from pathlib import Path

import gdstk
import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import em_bench  # noqa: E402
from rfmeas import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
LEF = CASES / "em_tech.lef"
F0 = 2.4e9
COLUMNS = ("i_dp", "i_dn", "i_vg", "i_xp", "i_xn", "i_vdd", "i_vss", "i_body_p", "i_body_n")


# inputs

def write_gds(path, shapes, child_shapes=(), name="huncasc_core"):
    """A top cell of rectangles, with more in a child cell placed at the origin."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell(name)
    for layer, (x0, y0, x1, y1) in shapes:
        number, datatype = {**em_bench.METALS, **em_bench.CUTS}[layer]
        top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    if child_shapes:
        child = library.new_cell("child")
        for layer, (x0, y0, x1, y1) in child_shapes:
            number, datatype = {**em_bench.METALS, **em_bench.CUTS}[layer]
            child.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
        top.add(gdstk.Reference(child))
    library.write_gds(str(path))
    return path


def strap(name, path, layers, line, current="x", avg_share=1.0, rms_share=1.0):
    return {"name": name, "path": path, "kind": "strap", "layers": layers, "line": line,
            "current": current, "avg_share": avg_share, "rms_share": rms_share}


def via(name, path, layers, box, current="x", avg_share=1.0, rms_share=1.0):
    return {"name": name, "path": path, "kind": "via", "layers": layers, "box": box,
            "current": current, "avg_share": avg_share, "rms_share": rms_share}


def write_paths(path, sections, cell="huncasc_core"):
    path.write_text(json.dumps({"cell": cell, "sections": sections}))
    return path


def half_wave(time, amplitude):
    return amplitude * np.maximum(np.sin(2 * np.pi * F0 * time), 0.0)


def write_currents(path, stop=24e-9, **columns):
    """A wrdata file of every port's current in A, 1 mA DC unless given as a function of time."""
    time = np.arange(0, stop + 1e-15, 1e-12)
    data = {"time": time}
    for name in COLUMNS:
        data[name] = columns[name](time) if name in columns else np.full_like(time, 1e-3)
    names = list(data)
    rows = np.column_stack([data[name] for name in names])
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{v:.12e}" for v in row) for row in rows)
    path.write_text(text + "\n")
    return path


def run(capsys, gds, paths, currents, lef=LEF):
    code = em_bench.main(["em_bench.py", "--gds", str(gds), "--paths", str(paths),
                          "--currents", str(currents), "--lef", str(lef)])
    out, err = capsys.readouterr()
    figures = {}
    for line in out.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return code, figures, out, err


@pytest.fixture
def currents(tmp_path):
    # x: a 30 mA half-wave, so 30/pi mA average and 15 mA RMS
    return write_currents(tmp_path / "em.txt", i_xp=lambda t: half_wave(t, 30e-3))


X_AVG = 30 / math.pi
X_RMS = 15.0


# straps

def test_strap_on_one_metal(tmp_path, capsys, currents):
    # 1.2 um of met3 is 6 mA average and 12 mA RMS; the RMS governs
    gds = write_gds(tmp_path / "a.gds", [("met3", (0, 0, 20, 1.2))])
    paths = write_paths(tmp_path / "a.json", [strap("trunk", "trunk", ["met3"], [10, -0.5, 10, 1.7],
                                                    avg_share=0.5)])
    code, figures, out, _ = run(capsys, gds, paths, currents)
    assert code == 0
    assert figures["em_trunk_ratio"] == pytest.approx(max(X_AVG * 0.5 / 6.0, X_RMS / 12.0), rel=0.01)
    assert figures["em_trunk_ratio"] == pytest.approx(1.25, rel=0.01)
    assert "1.200 um" in out


def test_strap_on_two_metals_in_parallel(tmp_path, capsys, currents):
    # met3 1.0 um from two overlapping shapes, met4 0.5 um in a child cell: 7 mA average, 14 mA RMS
    gds = write_gds(tmp_path / "b.gds", [("met3", (-5, 0, 5, 1.0)), ("met3", (-5, 0.5, 5, 1.0))],
                    child_shapes=[("met4", (-5, 0.2, 5, 0.7))])
    paths = write_paths(tmp_path / "b.json", [strap("trunk", "trunk", ["met3", "met4"], [0, 2.0, 0, -1.0])])
    code, figures, _, _ = run(capsys, gds, paths, currents)
    assert code == 0
    assert figures["em_trunk_ratio"] == pytest.approx(X_AVG / 7.0, rel=0.01)
    assert figures["worst_ratio"] == pytest.approx(X_AVG / 7.0, rel=0.01)


def test_horizontal_line_across_a_vertical_strap():
    polygons = [gdstk.rectangle((1.0, -10), (1.8, 10))]
    assert em_bench.width_on_line(polygons, [0, 3, 5, 3]) == pytest.approx(0.8)
    assert em_bench.width_on_line(polygons, [5, 3, 1.5, 3]) == pytest.approx(0.3)


# vias

def test_via_array_counts_cuts_inside_the_box(tmp_path, capsys, currents):
    # 3 x 4 cuts of via2 in the box and two beside it: 12 x 0.5 mA
    cuts = [("via2", (x, y, x + 0.2, y + 0.2)) for x in (0.1, 0.5, 0.9) for y in (0.1, 0.5, 0.9, 1.3)]
    cuts += [("via2", (2.0, 0.1, 2.2, 0.3)), ("via2", (2.0, 0.5, 2.2, 0.7))]
    gds = write_gds(tmp_path / "c.gds", cuts)
    paths = write_paths(tmp_path / "c.json", [via("stack", "stack", ["via2"], [0, 0, 1.4, 1.8])])
    code, figures, out, _ = run(capsys, gds, paths, currents)
    assert code == 0
    assert figures["em_stack_ratio"] == pytest.approx(X_AVG / 6.0, rel=0.01)
    assert "12 cuts" in out
    assert "no RMS limit for cuts" in out


def test_via_layers_of_a_stack_take_the_weaker():
    measured = em_bench.measure(
        [via("stack", "stack", ["via", "via2"], [0, 0, 1, 1])],
        FakeLayout({"via": [gdstk.rectangle((0.1, 0.1), (0.25, 0.25)), gdstk.rectangle((0.5, 0.5), (0.65, 0.65))],
                    "via2": [gdstk.rectangle((0.1, 0.1), (0.3, 0.3))]}),
        em_bench.read_lef(LEF))
    # 2 x 0.25 against 1 x 0.5
    assert measured[0]["sizes"] == {"via": 2, "via2": 1}
    assert measured[0]["capacity_avg"] == pytest.approx(0.5)


class FakeLayout:
    def __init__(self, polygons):
        self.merged = polygons

    def polygons(self, layer):
        return self.merged.get(layer, [])


# worst of several paths

@pytest.mark.parametrize("reverse", [False, True])
def test_worst_path_in_both_orders(tmp_path, capsys, currents, reverse):
    gds = write_gds(tmp_path / "d.gds", [("met3", (0, 0, 20, 1.2)), ("met3", (0, 5, 20, 7.4)),
                                         ("via2", (30, 0, 30.2, 0.2)), ("via2", (30.4, 0, 30.6, 0.2))])
    sections = [strap("narrow", "trunk", ["met3"], [10, -0.5, 10, 1.7]),
                strap("wide", "trunk", ["met3"], [10, 4.5, 10, 8.0]),
                via("stack", "stack", ["via2"], [29.9, -0.1, 30.7, 0.3])]
    if reverse:
        sections.reverse()
    paths = write_paths(tmp_path / "d.json", sections)
    code, figures, _, _ = run(capsys, gds, paths, currents)
    assert code == 0
    # narrow 9.55/6 average, wide 9.55/12, stack 9.55/1.0
    assert figures["em_trunk_ratio"] == pytest.approx(X_AVG / 6.0, rel=0.01)
    assert figures["em_stack_ratio"] == pytest.approx(X_AVG / 1.0, rel=0.01)
    assert figures["worst_ratio"] == pytest.approx(X_AVG, rel=0.01)


# tech LEF

def test_lef_known_numbers():
    limits = em_bench.read_lef(LEF)
    assert limits["met1"] == {"avg": 2.0, "rms": 4.0}
    assert limits["met3"] == {"avg": 5.0, "rms": 10.0}
    assert limits["met4"] == {"avg": 4.0, "rms": 8.0}
    assert limits["via"] == {"avg": 0.25}
    assert limits["via2"] == {"avg": 0.5}
    assert limits["li1"] == {}
    assert "M3M4_TEST" not in limits


def test_lef_missing_a_density_fails(tmp_path, capsys, currents):
    lef = tmp_path / "missing.lef"
    lef.write_text(LEF.read_text().replace("ACCURRENTDENSITY RMS 10.0 ; # mA/um\n", ""))
    assert "rms" not in em_bench.read_lef(lef)["met3"]
    gds = write_gds(tmp_path / "e.gds", [("met3", (0, 0, 20, 1.2))])
    paths = write_paths(tmp_path / "e.json", [strap("trunk", "trunk", ["met3"], [10, -0.5, 10, 1.7])])
    code, figures, _, err = run(capsys, gds, paths, currents, lef=lef)
    assert code != 0
    assert "ACCURRENTDENSITY RMS for met3" in err
    assert not figures


def test_lef_table_form_fails(tmp_path):
    lef = tmp_path / "table.lef"
    lef.write_text(LEF.read_text().replace("ACCURRENTDENSITY RMS 8.0 ;",
                                           "ACCURRENTDENSITY RMS FREQUENCY 1 ; TABLEENTRIES 8.0 ;"))
    with pytest.raises(MeasureError, match="table"):
        em_bench.read_lef(lef)


def test_lef_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="tech LEF"):
        em_bench.read_lef(tmp_path / "none.lef")


# currents

def test_half_wave_mean_and_rms(tmp_path):
    # a larger value before the window must not count, nor the sign of VSS
    path = write_currents(tmp_path / "em.txt",
                          i_xp=lambda t: np.where(t < 17e-9, 1.0, half_wave(t, 30e-3)),
                          i_vss=lambda t: -half_wave(t, 50e-3))
    figures = em_bench.port_currents(em_bench.read_wrdata(path))
    assert figures["x"] == pytest.approx((X_AVG, X_RMS), rel=0.01)
    assert figures["sd"] == figures["x"]
    assert figures["vss"] == pytest.approx((50 / math.pi, 25.0), rel=0.01)
    assert figures["vdd"] == pytest.approx((1.0, 1.0), rel=1e-6)


@pytest.mark.parametrize("first, second", [("i_xp", "i_xn"), ("i_xn", "i_xp")])
def test_worse_half_in_both_orders(tmp_path, first, second):
    # one half has the larger average (12 mA DC), the other the larger RMS (the half-wave's 15 mA)
    path = write_currents(tmp_path / "em.txt", **{first: lambda t: half_wave(t, 30e-3),
                                                 second: lambda t: np.full_like(t, 12e-3)},
                          i_body_p=lambda t: 3e-3 * np.sin(2 * np.pi * F0 * t),
                          i_body_n=lambda t: 2e-3 * np.sin(2 * np.pi * F0 * t))
    figures = em_bench.port_currents(em_bench.read_wrdata(path))
    assert figures["x"] == pytest.approx((12.0, X_RMS), rel=0.01)
    assert figures["body"][1] == pytest.approx(3 / math.sqrt(2), rel=0.01)


def test_short_run_fails(tmp_path):
    path = write_currents(tmp_path / "em.txt", stop=20e-9)
    with pytest.raises(MeasureError, match="covers"):
        em_bench.port_currents(em_bench.read_wrdata(path))


def test_missing_column_fails(tmp_path):
    path = write_currents(tmp_path / "em.txt")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    with pytest.raises(MeasureError, match="i_body_n"):
        em_bench.port_currents(em_bench.read_wrdata(path))


def test_cascode_junction_from_the_schematic(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(".subckt half D VG X SD VDD VSS\n"
                    "xcas X VG SD VSS sky130_fd_pr__nfet_g5v0d10v5 w=410 l=0.5 nf=40\n"
                    "+ ad=12.5 as=13 pd=84.25 ps=90\n.ends\n")
    assert em_bench.cascode_junction(path) == (12.5, 84.25)
    path.write_text(".subckt half D VG X SD VDD VSS\n.ends\n")
    with pytest.raises(MeasureError, match="xcas"):
        em_bench.cascode_junction(path)


def test_first_drawing_sections_read():
    # the sections of the core's first drawing, written by hand
    cell, sections = em_bench.read_sections(CASES / "em_paths_first_drawing.json")
    assert cell == "huncasc_core"
    assert {section["path"] for section in sections} == {"vss_via1", "vss_via2", "vss_ring", "sd_riser", "xp_trunk"}


# what can't be measured

def good_inputs(tmp_path):
    gds = write_gds(tmp_path / "good.gds", [("met3", (0, 0, 20, 1.2))])
    return gds, [strap("trunk", "trunk", ["met3"], [10, -0.5, 10, 1.7])]


def test_missing_gds_fails(tmp_path, capsys, currents):
    _, sections = good_inputs(tmp_path)
    code, figures, _, err = run(capsys, tmp_path / "none.gds", write_paths(tmp_path / "f.json", sections), currents)
    assert code != 0 and not figures
    assert "no such GDS" in err


def test_garbled_gds_fails(tmp_path, capsys, currents):
    _, sections = good_inputs(tmp_path)
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(np.random.default_rng(7).integers(0, 256, 4096, dtype=np.uint8).tobytes())
    code, figures, _, err = run(capsys, gds, write_paths(tmp_path / "f.json", sections), currents)
    assert code != 0 and not figures
    assert "em:" in err


def test_gds_without_the_cell_fails(tmp_path, capsys, currents):
    gds, sections = good_inputs(tmp_path)
    code, figures, _, err = run(capsys, gds, write_paths(tmp_path / "f.json", sections, cell="other"), currents)
    assert code != 0 and not figures
    assert "no cell other" in err


@pytest.mark.parametrize("change, message", [
    (lambda s: s.update(layers=["met9"]), "unknown layer"),
    (lambda s: s.update(layers=["via2"]), "unknown layer"),
    (lambda s: s.update(line=[9, -0.5, 11, 1.7]), "neither horizontal nor vertical"),
    (lambda s: s.update(current="vout"), "unknown current"),
    (lambda s: s.pop("rms_share"), "missing rms_share"),
    (lambda s: s.update(avg_share=0), "avg_share"),
    (lambda s: s.update(line=[30, -0.5, 30, 1.7]), "no width on met3"),
])
def test_bad_section_fails(tmp_path, capsys, currents, change, message):
    gds, sections = good_inputs(tmp_path)
    change(sections[0])
    code, figures, _, err = run(capsys, gds, write_paths(tmp_path / "f.json", sections), currents)
    assert code != 0 and not figures
    assert message in err


def test_via_with_no_cuts_fails(tmp_path, capsys, currents):
    gds, _ = good_inputs(tmp_path)
    paths = write_paths(tmp_path / "f.json", [via("stack", "stack", ["via2"], [0, 0, 1, 1])])
    code, figures, _, err = run(capsys, gds, paths, currents)
    assert code != 0 and not figures
    assert "no cuts on via2" in err


@pytest.mark.parametrize("text", ["", "{not json", "[]", '{"cell": "huncasc_core", "sections": []}'])
def test_garbled_sections_file_fails(tmp_path, capsys, currents, text):
    gds, _ = good_inputs(tmp_path)
    paths = tmp_path / "f.json"
    paths.write_text(text)
    code, figures, _, err = run(capsys, gds, paths, currents)
    assert code != 0 and not figures
    assert str(paths) in err


def test_missing_sections_file_fails(tmp_path, capsys, currents):
    gds, _ = good_inputs(tmp_path)
    code, figures, _, err = run(capsys, gds, tmp_path / "none.json", currents)
    assert code != 0 and not figures


def test_no_simulation_outside_signoff_fails(tmp_path, capsys, monkeypatch):
    # without --currents the bench simulates, which needs signoff's header and netlist
    gds, sections = good_inputs(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    code = em_bench.main(["em_bench.py", "--gds", str(gds), "--paths", str(write_paths(tmp_path / "f.json", sections)),
                          "--lef", str(LEF)])
    out, err = capsys.readouterr()
    assert code != 0
    assert " = " not in out
    assert "SIGNOFF_HEADER" in err
