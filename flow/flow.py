#!/usr/bin/env python3
"""huncasc_ctrl through the stock OpenROAD flow on sky130hd, then timing one corner at a time."""
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path
from xml.etree import ElementTree

HERE = Path(__file__).resolve().parent
CONFIG = HERE / "config.mk"
SDC = HERE / "huncasc_ctrl.sdc"
STA = HERE / "sta.tcl"
DRC_DECK = "sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
CORNERS = ("slow", "fast")
THREADS = "2"


class ReportError(Exception):
    pass


def worst_slack(text, side):
    """Worst of every 'worst slack max|min' line in an OpenSTA log, in ns."""
    values = re.findall(rf"^worst slack {side} (\S+)\s*$", text, re.MULTILINE)
    if not values:
        raise ReportError(f"no worst {side} slack in the report")
    try:
        slacks = [float(value) for value in values]
    except ValueError as error:
        raise ReportError(f"unreadable worst {side} slack: {error}") from None
    if not all(abs(slack) < 1e6 for slack in slacks):
        raise ReportError(f"worst {side} slack is {values}: no path is constrained")
    return min(slacks)


def count(text, pattern, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"expected one {what} line, found {len(found)}")
    return int(found[0])


def electrical_violations(text):
    return {
        "slew": count(text, r"^max slew violation count (\d+)\s*$", "max slew"),
        "cap": count(text, r"^max cap violation count (\d+)\s*$", "max cap"),
        "fanout": count(text, r"^max fanout violation count (\d+)\s*$", "max fanout"),
    }


def antenna_violations(text):
    return count(text, r"\[INFO ANT-0002\] Found (\d+) net violations\.", "antenna net")


def route_violations(report, metrics):
    """Violations left by the detailed router, from its DRC report, checked against its metric."""
    try:
        text = report.read_text()
    except OSError as error:
        raise ReportError(f"no DRC report: {error}") from None
    listed = len(re.findall(r"^violation type: ", text, re.MULTILINE))
    if text.strip() and not listed:
        raise ReportError(f"{report} holds no violation that can be read")
    try:
        metric = json.loads(metrics.read_text())["detailedroute__route__drc_errors"]
    except (OSError, KeyError, ValueError) as error:
        raise ReportError(f"no DRC count in {metrics}: {error}") from None
    if metric != listed:
        raise ReportError(f"{report} lists {listed} violations, the router counted {metric}")
    return listed


def gds_violations(report, log):
    """Items in the kit's KLayout DRC report, once its log shows both rule sections run."""
    for section in ("FEOL", "BEOL"):
        if f"{section} section" not in log:
            raise ReportError(f"the {section} rules did not run")
    try:
        root = ElementTree.parse(report).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise ReportError(f"unreadable DRC report: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ReportError(f"{report} is not a KLayout report database")
    return len(items.findall("item"))


def flow_variable(make, name):
    output = subprocess.run(make + [f"print-{name}"], capture_output=True, text=True, check=True).stdout
    found = re.findall(rf"^{name}: (.*)$", output, re.MULTILINE)
    if len(found) != 1 or not found[0].strip():
        raise ReportError(f"the flow does not set {name}")
    return found[0].split()


def run(command, log, **options):
    with open(log, "w") as stream:
        done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, **options)
    if done.returncode != 0:
        print(Path(log).read_text()[-4000:], file=sys.stderr)
        raise ReportError(f"{command[0]} failed ({done.returncode}), log in {log}")


def main():
    signoff = os.environ.get("SIGNOFF_DIR")
    work = Path(signoff) / "orfs" if signoff else HERE.parent / "build" / "flow"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    if not os.environ.get("FLOW_HOME"):
        raise ReportError("FLOW_HOME is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    make = ["make", "-f", str(flow_home / "Makefile"), f"FLOW_HOME={flow_home}",
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={THREADS}"]

    # stock flow
    # The extractor writes a scratch file into the current folder, so make runs in the work
    # folder and not in FLOW_HOME.
    run(make, work / "flow.log", cwd=work)
    results = Path(flow_variable(make, "RESULTS_DIR")[0])
    logs = Path(flow_variable(make, "LOG_DIR")[0])
    reports = Path(flow_variable(make, "REPORTS_DIR")[0])
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise ReportError(f"the flow left no {name}")

    # one corner a session
    figures = {}
    electrical = {}
    antennas = []
    for corner in CORNERS:
        libraries = flow_variable(make, f"{corner.upper()}_LIB_FILES")
        if len(libraries) != 1:
            raise ReportError(f"{corner} corner has {len(libraries)} Liberty files, expected one")
        log = work / f"sta_{corner}.log"
        environment = dict(os.environ, HUNCASC_LIB=libraries[0], HUNCASC_ODB=str(results / "6_final.odb"),
                           HUNCASC_SDC=str(SDC), HUNCASC_SPEF=str(results / "6_final.spef"))
        run(["openroad", "-no_init", "-threads", THREADS, "-exit", str(STA)], log, cwd=work, env=environment)
        text = log.read_text()
        if "[ERROR" in text:
            raise ReportError(f"errors in {log}")
        figures[f"setup_slack_{corner}_ns"] = worst_slack(text, "max")
        figures[f"hold_slack_{corner}_ns"] = worst_slack(text, "min")
        electrical[corner] = electrical_violations(text)
        antennas.append(antenna_violations(text))

    # layout rules
    # The kit's own deck, front and back end, on the streamed GDS. The flow's deck skips the
    # front end, where tie cells can break npc.2.
    deck = Path(os.environ.get("PDK_ROOT", "")) / DRC_DECK
    if not deck.is_file():
        raise ReportError(f"no KLayout deck at {deck}")
    report = work / "6_drc.lyrdb"
    log = work / "6_drc.log"
    run(["klayout", "-b", "-zz", "-rd", f"input={results / '6_final.gds'}", "-rd", f"report={report}",
         "-rd", "feol=true", "-rd", "beol=true", "-rd", "offgrid=true", "-rd", "thr=1", "-r", str(deck)],
        log, cwd=work)
    gds = gds_violations(report, log.read_text())

    # violations
    # Antennas do not depend on the corner, so they are counted once.
    route = route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.json")
    total = route + gds + max(antennas) + sum(sum(kinds.values()) for kinds in electrical.values())
    details = ", ".join(f"{corner} {kind} {number}" for corner, kinds in electrical.items()
                        for kind, number in kinds.items())
    print(f"flow: route DRC {route}, GDS DRC {gds}, antenna nets {max(antennas)}, {details}")

    print(f"violations = {total}")
    for name in ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns"):
        print(f"{name} = {figures[name]:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ReportError, OSError, subprocess.CalledProcessError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
