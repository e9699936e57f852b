#!/usr/bin/env python3
# ==============================================================================
# flow.py  Routed violations and worst slack of the control logic
# ==============================================================================

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
STAGES = "ihp-sg13g2/ronta_control/base"
CORNERS = ("slow", "fast")
SLACK_LINE = re.compile(r"^(\w+)\s+(setup_slack_ns|hold_slack_ns)\s+(\S+)$")
VIOLATIONS_KEY = "detailedroute__route__drc_errors"


class ReportError(Exception):
    pass


def read_slacks(path):
    """Worst setup and hold slack over the slow and fast corners."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no slack report")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = SLACK_LINE.match(line.strip())
        if not match:
            raise ReportError(f"{path}:{number}: unreadable line '{line}'")
        corner, name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise ReportError(f"{path}:{number}: '{text}' is not a number") from None
        if not math.isfinite(value) or abs(value) > 1e6:
            raise ReportError(f"{path}:{number}: {name} at {corner} is {text}, so no path was timed")
        if (corner, name) in found:
            raise ReportError(f"{path}:{number}: {name} at {corner} given twice")
        found[corner, name] = value
    worst = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        missing = [corner for corner in CORNERS if (corner, name) not in found]
        if missing:
            raise ReportError(f"{path}: no {name} at {', '.join(missing)}")
        worst[name] = min(found[corner, name] for corner in CORNERS)
    return worst


def read_violations(path):
    """Violations left by the detailed router, from its metrics."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no routing metrics")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: unreadable metrics ({error})") from None
    value = metrics.get(VIOLATIONS_KEY)
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ReportError(f"{path}: no count under {VIOLATIONS_KEY}")
    return value


def read_work(work):
    work = Path(work)
    figures = {"routing_violations": read_violations(work / "logs" / STAGES / "5_2_route.json")}
    figures.update(read_slacks(work / "reports" / STAGES / "6_corner_slack.rpt"))
    netlist = work / "results" / STAGES / "6_final.v"
    if not netlist.is_file():
        raise ReportError(f"{netlist}: no routed netlist")
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("work", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--reports-only", action="store_true")
    arguments = parser.parse_args()
    if not arguments.work:
        sys.exit("flow.py: give the work folder or set SIGNOFF_DIR")

    if not arguments.reports_only:
        result = subprocess.run([str(ROOT / "flow/run.sh"), arguments.work])
        if result.returncode != 0:
            sys.exit(f"flow.py: the flow stopped with exit code {result.returncode}")

    try:
        figures = read_work(arguments.work)
    except ReportError as error:
        sys.exit(f"flow.py: {error}")
    print(f"routing_violations = {figures['routing_violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")


if __name__ == "__main__":
    main()
