#!/usr/bin/env python3
"""Finger order bench: the matched rows' finger order and dummies, read from the built GDS of a drawn cell
(culvert_core unless --cell names another) and held against the devices of its extracted netlist
($SIGNOFF_NETLIST)."""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).absolute().parent.parent
sys.path.insert(0, str(ROOT))

from culvert import finger_order  # noqa: E402


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", default="culvert_core", choices=sorted(finger_order.CELLS))
    parser.add_argument("gds", nargs="?")
    parser.add_argument("netlist", nargs="?")
    arguments = parser.parse_args(argv[1:])
    path = Path(arguments.gds) if arguments.gds else ROOT / "build" / "layout" / f"{arguments.cell}.gds"
    netlist = arguments.netlist or os.environ.get("SIGNOFF_NETLIST")
    try:
        if not netlist:
            raise finger_order.FingerOrderError("no extracted netlist: give one or set SIGNOFF_NETLIST")
        results = finger_order.measure(path, netlist, top=arguments.cell)
    except finger_order.FingerOrderError as error:
        print(f"finger_order: {error}", file=sys.stderr)
        return 1
    for result in results:
        print(result.text())
        for name, value in result.figures().items():
            print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
