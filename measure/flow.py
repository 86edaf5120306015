"""Violations and derated slack of dsm_ctrl after the stock OpenROAD flow."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("slow", "fast")
STAGE = "ihp-sg13g2/dsm_ctrl/base"

# flow metrics that count what is left at the end, by log
METRICS = {
    "5_2_route.json": ["detailedroute__antenna__violating__nets"],
    "5_3_fillcell.json": ["design__violations"],
    "6_report.json": [
        "finish__timing__drv__max_slew",
        "finish__timing__drv__max_cap",
        "finish__timing__drv__max_fanout",
        "finish__timing__drv__setup_violation_count",
        "finish__timing__drv__hold_violation_count",
    ],
}

# summary lines of a corner's timing report
CORNER_LINES = {
    "corner": r"corner (\S+)",
    "unannotated": r"unannotated loaded drivers (\d+)",
    "check_setup": r"check_setup (clean|not clean)",
    "slew": r"max slew violation count (\d+)",
    "capacitance": r"max capacitance violation count (\d+)",
    "fanout": r"max fanout violation count (\d+)",
    "setup": r"worst slack max (\S+)",
    "hold": r"worst slack min (\S+)",
}


class BadReport(ValueError):
    pass


def route_drc_count(text):
    """Markers in the detailed router's DRC report; an empty report is a clean route."""
    markers = len(re.findall(r"(?m)^violation type: \S", text))
    boxes = len(re.findall(r"(?m)^\s+bbox = \(.*\) - \(.*\) on Layer \S+$", text))
    if markers != boxes:
        raise BadReport(f"the router's DRC report is cut short ({markers} violations, {boxes} with a box)")
    return markers


def klayout_count(text):
    """Items in a KLayout report database."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise BadReport(f"the KLayout report can't be read: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise BadReport("the KLayout report has no items section")
    return len(items.findall("item"))


def metric_count(metrics, key):
    """A count from a stage's metrics; it must be there and be a whole number."""
    if key not in metrics:
        raise BadReport(f"metric {key} is missing")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise BadReport(f"metric {key} is {value!r}, not a count")
    return value


def read_corner(text, corner):
    """(setup slack, hold slack, electrical violations) from one corner's timing report."""
    found = {}
    for line in text.splitlines():
        for name, pattern in CORNER_LINES.items():
            match = re.fullmatch(pattern, line.strip())
            if match:
                if name in found:
                    raise BadReport(f"the {corner} report has two lines for {name}")
                found[name] = match[1]
    missing = [name for name in CORNER_LINES if name not in found]
    if missing:
        raise BadReport(f"the {corner} report has no line for {', '.join(missing)}")
    if found["corner"] != corner:
        raise BadReport(f"the {corner} report is of corner {found['corner']}")
    if found["unannotated"] != "0":
        raise BadReport(f"{found['unannotated']} loaded drivers have no parasitics at the {corner} corner")
    if found["check_setup"] != "clean":
        raise BadReport(f"check_setup is not clean at the {corner} corner")
    slack = {}
    for name in ("setup", "hold"):
        try:
            slack[name] = float(found[name])
        except ValueError:
            raise BadReport(f"the {corner} {name} slack {found[name]!r} is not a number") from None
        if not math.isfinite(slack[name]):
            raise BadReport(f"the {corner} corner has no constrained {name} path")
    electrical = sum(int(found[name]) for name in ("slew", "capacitance", "fanout"))
    return slack["setup"], slack["hold"], electrical


def worst(slacks):
    """(corner, slack) of the smallest slack in {corner: slack}."""
    if not slacks:
        raise BadReport("no corner to judge")
    corner = min(slacks, key=slacks.get)
    return corner, slacks[corner]


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BadReport(f"{path} can't be read: {error.strerror}") from None


def figures(work):
    """{figure: value} from a finished flow in the folder work."""
    work = Path(work)
    logs = work / "logs" / STAGE
    reports = work / "reports" / STAGE

    violations = route_drc_count(read_text(reports / "5_route_drc.rpt"))
    violations += klayout_count(read_text(reports / "6_drc.lyrdb"))
    for log, keys in METRICS.items():
        try:
            metrics = json.loads(read_text(logs / log))
        except json.JSONDecodeError as error:
            raise BadReport(f"{logs / log} is not JSON: {error}") from None
        if not isinstance(metrics, dict):
            raise BadReport(f"{logs / log} holds no metrics")
        violations += sum(metric_count(metrics, key) for key in keys)

    setup, hold = {}, {}
    for corner in CORNERS:
        setup[corner], hold[corner], electrical = read_corner(read_text(work / f"timing_{corner}.rpt"), corner)
        violations += electrical

    setup_corner, setup_slack = worst(setup)
    hold_corner, hold_slack = worst(hold)
    return {
        "violations": violations,
        "setup_slack_ns": setup_slack,
        "hold_slack_ns": hold_slack,
        "setup_corner": setup_corner,
        "hold_corner": hold_corner,
    }


def run_flow(work):
    work.mkdir(parents=True, exist_ok=True)
    log = work / "run.log"
    with open(log, "w") as stream:
        try:
            done = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
        except OSError as error:
            raise BadReport(f"flow/run.sh did not start: {error.strerror}") from None
    if done.returncode != 0:
        tail = log.read_text().strip().splitlines()[-1:] or ["no output"]
        raise BadReport(f"flow/run.sh exited with {done.returncode}: {tail[0]}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reports", metavar="WORK", help="read a finished flow in WORK instead of running it")
    args = parser.parse_args(argv)
    try:
        if args.reports:
            work = Path(args.reports)
        else:
            if os.environ.get("SIGNOFF_DIR"):
                work = Path(os.environ["SIGNOFF_DIR"]) / "flow"
            else:
                work = Path(tempfile.mkdtemp(prefix="dsm_ctrl_flow_"))
            print(f"flow work folder {work}", file=sys.stderr)
            run_flow(work.resolve())
        values = figures(work)
    except BadReport as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"worst setup corner: {values.pop('setup_corner')}")
    print(f"worst hold corner: {values.pop('hold_corner')}")
    print(f"violations = {values['violations']}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
