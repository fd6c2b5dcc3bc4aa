import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def metrics(folder, errors):
    path = folder / "5_2_route.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors": errors}))
    return path


# routed design at the slow corner
def test_slow_corner_report():
    text = (CASES / "flow_sta_slow.log").read_text()
    assert flow.worst_slack(text, "max") == pytest.approx(0.2602)
    assert flow.worst_slack(text, "min") == pytest.approx(0.5204)
    assert flow.electrical_violations(text) == {"slew": 0, "cap": 0, "fanout": 0}
    assert flow.antenna_violations(text) == 0


def test_each_electrical_count_from_its_own_line():
    text = (CASES / "flow_sta_slow.log").read_text()
    text = text.replace("max slew violation count 0", "max slew violation count 3")
    text = text.replace("max fanout violation count 0", "max fanout violation count 7")
    assert flow.electrical_violations(text) == {"slew": 3, "cap": 0, "fanout": 7}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_unequal_slacks(order):
    lines = ["worst slack max 0.5000", "worst slack max -0.2500", "worst slack min 0.0300", "worst slack min 0.1100"]
    text = "\n".join(lines[::order]) + "\n"
    assert flow.worst_slack(text, "max") == pytest.approx(-0.25)
    assert flow.worst_slack(text, "min") == pytest.approx(0.03)


@pytest.mark.parametrize("text", [
    "",
    "worst slack max INF\n",
    "worst slack max 1e+30\n",
    "worst slack max 0.26ns\n",
    "worst slack min 0.5204\n",
])
def test_missing_or_garbled_setup_slack_fails(text):
    with pytest.raises(flow.ReportError):
        flow.worst_slack(text, "max")


def test_truncated_report_fails():
    text = (CASES / "flow_sta_slow.log").read_text()
    head = text[:text.index("max cap violation count")]
    with pytest.raises(flow.ReportError):
        flow.electrical_violations(head)
    with pytest.raises(flow.ReportError):
        flow.antenna_violations(head)


def test_route_violations_listed_and_counted(tmp_path):
    assert flow.route_violations(CASES / "flow_route_drc.rpt", metrics(tmp_path, 5)) == 5


def test_clean_route(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    assert flow.route_violations(report, metrics(tmp_path, 0)) == 0


def test_route_count_disagreeing_with_the_router_fails(tmp_path):
    with pytest.raises(flow.ReportError):
        flow.route_violations(CASES / "flow_route_drc.rpt", metrics(tmp_path, 4))


def test_garbled_or_missing_route_report_fails(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("Short\n\tsrcs: net:net4 net:net16\n")
    with pytest.raises(flow.ReportError):
        flow.route_violations(report, metrics(tmp_path, 1))
    with pytest.raises(flow.ReportError):
        flow.route_violations(tmp_path / "absent.rpt", metrics(tmp_path, 0))
    with pytest.raises(flow.ReportError):
        flow.route_violations(CASES / "flow_route_drc.rpt", tmp_path / "absent.json")


def test_no_flow_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(flow.ReportError):
        flow.main()


# kit's KLayout deck on a probe with a narrow and a close met1 shape
def test_gds_report_items():
    log = "FEOL section\nBEOL section\n"
    assert flow.gds_violations(CASES / "flow_gds_drc.lyrdb", log) == 2


def test_gds_rules_not_run_fails():
    with pytest.raises(flow.ReportError):
        flow.gds_violations(CASES / "flow_gds_drc.lyrdb", "BEOL section\n")


def test_garbled_or_missing_gds_report_fails(tmp_path):
    log = "FEOL section\nBEOL section\n"
    cut = tmp_path / "cut.lyrdb"
    cut.write_text((CASES / "flow_gds_drc.lyrdb").read_text()[:900])
    other = tmp_path / "other.lyrdb"
    other.write_text("<report-database><description/></report-database>\n")
    for report in (cut, other, tmp_path / "absent.lyrdb"):
        with pytest.raises(flow.ReportError):
            flow.gds_violations(report, log)
