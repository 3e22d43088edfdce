#!/usr/bin/env python3
"""Finger order bench: the switching pair's and the loads' finger order and dummies, read from the built
GDS of culvert_core and held against the devices of its extracted netlist ($SIGNOFF_NETLIST)."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).absolute().parent.parent
sys.path.insert(0, str(ROOT))

from culvert import finger_order  # noqa: E402

GDS = ROOT / "build" / "layout" / "culvert_core.gds"


def main(argv):
    path = Path(argv[1]) if len(argv) > 1 else GDS
    netlist = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_NETLIST")
    try:
        if not netlist:
            raise finger_order.FingerOrderError("no extracted netlist: give one or set SIGNOFF_NETLIST")
        results = finger_order.measure(path, netlist)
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
