#!/usr/bin/env python3
"""Post step of the image rejection deck: g, phi and the IRR from the I and Q outputs that it wrote."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).absolute().parent.parent))

from culvert import irr  # noqa: E402

DATA = "irr_iq.data"
COLUMNS = ("time", "if_i", "if_q")
SETTLE_S = 1e-6
F_IF = 1e6


def read_outputs(path):
    """Time and the differential I and Q outputs from the deck's wrdata file, one array each."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path} is empty")
    if tuple(lines[0]) != COLUMNS:
        raise ValueError(f"{path} has the columns {' '.join(lines[0])}, not {' '.join(COLUMNS)}")
    rows = lines[1:]
    short = [number for number, row in enumerate(rows, 2) if len(row) != len(COLUMNS)]
    if short:
        raise ValueError(f"{path} line {short[0]} does not hold {len(COLUMNS)} values")
    try:
        values = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path} holds a value that is not a number: {error}") from None
    if len(values) < 4:
        raise ValueError(f"{path} holds {len(values)} samples")
    return values.T


def window(time, i_values, q_values, settle=SETTLE_S, frequency=F_IF):
    """The samples from settle on, cut to the whole periods of frequency that they hold."""
    step = (time[-1] - time[0]) / (len(time) - 1)
    start = int(np.searchsorted(time, settle - step / 2))
    periods = math.floor((len(time) - start) * step * frequency + 1e-6)
    if periods < 1:
        raise ValueError(f"the outputs end at {time[-1]:g} s, short of one IF period after {settle:g} s")
    count = round(periods / (step * frequency))
    return time[start:start + count], i_values[start:start + count], q_values[start:start + count]


def measure(path):
    time, i_values, q_values = window(*read_outputs(path))
    return irr.image_rejection(*irr.phasors(time, i_values, q_values, F_IF))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    path = Path(folder) / DATA
    if not path.is_file():
        sys.exit(f"{path} does not exist: the deck wrote no outputs")
    try:
        result = measure(path)
    except ValueError as error:
        sys.exit(f"no image rejection: {error}")
    print(f"g = {result.g:.6f}")
    print(f"phi_deg = {result.phi_deg:.4f}")
    # minus infinity is I and Q in the wrong order, which the row must see as a failure, not a number
    if not math.isfinite(result.irr_db):
        sys.exit(f"the image rejection is {result.irr_db} dB, so no figure is printed")
    print(f"irr_db = {result.irr_db:.3f}")


if __name__ == "__main__":
    main()
