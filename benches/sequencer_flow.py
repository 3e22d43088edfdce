#!/usr/bin/env python3
"""Sequencer flow bench: runs the stock OpenROAD flow on culvert_sequencer and reads its slack, derate and
routing violations from the flow's own reports."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).absolute().parent.parent
RUN = ROOT / "flow" / "run.sh"
CORNERS = ("slow", "fast")
RESULTS = Path("sky130hd") / "culvert_sequencer" / "base"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def number(text, what):
    value = float(text)
    if not math.isfinite(value):
        raise FlowError(f"{what} reads {text}")
    return value


def read_timing(text):
    """({corner: (setup_ns, hold_ns)}, (late, early)) from the report that flow/report.tcl writes."""
    corners, derates = {}, []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        corner = re.fullmatch(rf"corner (\S+) setup_slack ({NUMBER}) hold_slack ({NUMBER})", " ".join(words))
        derate = re.fullmatch(rf"derate late ({NUMBER}) early ({NUMBER})", " ".join(words))
        if corner:
            name = corner.group(1)
            if name in corners:
                raise FlowError(f"corner {name} is reported twice")
            corners[name] = (number(corner.group(2), f"{name} setup slack"),
                             number(corner.group(3), f"{name} hold slack"))
        elif derate:
            derates.append((number(derate.group(1), "late derate"), number(derate.group(2), "early derate")))
        else:
            raise FlowError(f"line not understood in the timing report: {line.strip()}")
    missing = [corner for corner in CORNERS if corner not in corners]
    if missing:
        raise FlowError(f"no slack for corner {', '.join(missing)} in the timing report")
    if len(derates) != 1:
        raise FlowError(f"{len(derates)} derate lines in the timing report, not 1")
    return corners, derates[0]


def read_route_violations(text):
    """Violations left after detailed routing: the last DRC count of the router plus the nets that its last
    antenna check flags."""
    drc = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    antenna = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    if not drc:
        raise FlowError("the routing log has no count of violations")
    if not antenna:
        raise FlowError("the routing log has no antenna check")
    return int(drc[-1]) + int(antenna[-1])


def figures(timing_text, route_text):
    corners, (late, early) = read_timing(timing_text)
    return {
        "setup_slack_ns": min(setup for setup, _ in corners.values()),
        "hold_slack_ns": min(hold for _, hold in corners.values()),
        "route_violations": read_route_violations(route_text),
        "derate_pct": min(late - 1, 1 - early)*100,
    }


def read_reports(work):
    """The figures from a flow folder that flow/run.sh has just written."""
    paths = [work / "reports" / RESULTS / "sequencer_timing.rpt", work / "logs" / RESULTS / "5_2_route.log"]
    for path in paths:
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    return figures(*(path.read_text() for path in paths))


def main():
    work = Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    done = subprocess.run(["bash", str(RUN), str(work)], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        print(done.stdout + done.stderr)
        print(f"error: the flow failed with exit code {done.returncode}")
        return 1

    try:
        values = read_reports(work)
    except (OSError, FlowError) as error:
        print(f"error: {error}")
        return 1
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    print(f"route_violations = {values['route_violations']}")
    print(f"derate_pct = {values['derate_pct']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
