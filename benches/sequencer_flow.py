#!/usr/bin/env python3
"""Sequencer flow bench: runs the stock OpenROAD flow on culvert_sequencer and reads its slack, derate and
routing violations from the flow's own reports."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).absolute().parent.parent
RUN = ROOT / "flow" / "run.sh"
CONFIG = ROOT / "flow" / "config.mk"
CORNERS = ("slow", "fast")
PLATFORM = "sky130hd"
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


def design_nickname(config):
    """DESIGN_NICKNAME of a flow configuration, as the flow itself reads it."""
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    done = subprocess.run(["make", "-s", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={config}",
                           "print-DESIGN_NICKNAME"], capture_output=True, text=True)
    found = re.findall(r"^DESIGN_NICKNAME: *(\S+)\s*$", done.stdout, re.M)
    if done.returncode != 0 or len(found) != 1:
        raise FlowError(f"no DESIGN_NICKNAME from {config}:\n{done.stdout}{done.stderr}")
    return found[0]


def default_work(config):
    """build/flow for flow/config.mk, and build/flow_NAME for flow/config_NAME.mk."""
    return ROOT / "build" / ("flow" + config.stem.removeprefix("config"))


def read_reports(work, design="culvert_sequencer"):
    """The figures from a flow folder that flow/run.sh has just written."""
    results = Path(PLATFORM) / design / "base"
    paths = [work / "reports" / results / "sequencer_timing.rpt", work / "logs" / results / "5_2_route.log"]
    for path in paths:
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    return figures(*(path.read_text() for path in paths))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", type=Path, default=CONFIG, help="flow configuration (default flow/config.mk)")
    arguments = parser.parse_args()
    config = arguments.config.absolute()
    if not config.is_file():
        print(f"error: no flow configuration {config}")
        return 1

    work = Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") else default_work(config)
    done = subprocess.run(["bash", str(RUN), str(work), str(config)], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        print(done.stdout + done.stderr)
        print(f"error: the flow failed with exit code {done.returncode}")
        return 1

    try:
        values = read_reports(work, design_nickname(config))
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
