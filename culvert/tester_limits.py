"""Tester pass limits from the mismatch samples of the tester rows: mean and 4 sigma at each corner, joined over the corners."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path
from typing import NamedTuple

import numpy as np

from culvert import datasheet as datasheet_part

SIGNOFF_CORNERS = ("tt", "ss_cold", "ff_hot")
SAMPLES = 30
SIGMAS = 4
COLUMNS = ["row", "where", "value", "unit", "netlist"]
BEGIN = "<!-- tester limits: begin -->"
END = "<!-- tester limits: end -->"
_WHERE = re.compile(r"(\w+) sample (\d+)")


class Reading(NamedTuple):
    row: str
    name: str
    conditions: str
    decimals: int


READINGS = (
    Reading("tester_x", "x", "test_out, channel 0, LO idle", 3),
    Reading("tester_if_p", "if_p", "test_out, channel 1, LO idle", 3),
    Reading("tester_if_n", "if_n", "test_out, channel 2, LO idle", 3),
    Reading("tester_vbias_test", "vbias_test", "test_out, channel 3, LO idle", 3),
    Reading("tester_supply_idle", "supply current", "LO idle, test mode off", 0),
    Reading("tester_supply_running", "supply current", "LO running, test mode off", 0),
    Reading("tester_if_difference", "if_p minus if_n", "at the IF pins, LO running", 1),
)


class LimitError(ValueError):
    pass


class Window(NamedTuple):
    low: float | None
    high: float | None
    unit: str
    corners: tuple = SIGNOFF_CORNERS


class Limit(NamedTuple):
    low: float
    high: float
    low_corner: str
    high_corner: str
    sigma: dict


def read_rows(config, seen=None):
    """Every [[spec]] row of a configuration and the files it includes, by name."""
    config = Path(config)
    seen = set() if seen is None else seen
    if config.resolve() in seen:
        return {}
    seen.add(config.resolve())
    if not config.is_file():
        raise LimitError(f"{config}: no such configuration")
    try:
        data = tomllib.loads(config.read_text())
    except tomllib.TOMLDecodeError as error:
        raise LimitError(f"{config}: {error}") from None

    rows = {}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        rows.update(read_rows(Path.cwd() / include, seen))
    for row in data.get("spec", []):
        rows[row.get("name")] = row
    return rows


def read_windows(config):
    """The window and corners of each reading from its row, which must run at least at the sign-off corners."""
    rows = read_rows(config)
    windows = {}
    for reading in READINGS:
        row = rows.get(reading.row)
        if row is None:
            raise LimitError(f"{config}: no row {reading.row}")
        if row.get("samples") != SAMPLES:
            raise LimitError(f"{config}: row {reading.row} has samples = {row.get('samples')}, not {SAMPLES}")
        corners = row.get("corners", [])
        if not set(SIGNOFF_CORNERS) <= set(corners) or len(set(corners)) != len(corners):
            raise LimitError(f"{config}: row {reading.row} runs at {corners}, which must hold "
                             f"{', '.join(SIGNOFF_CORNERS)} once each")
        if "statistic" in row:
            raise LimitError(f"{config}: row {reading.row} has a statistic, so its samples are not kept")
        low, high = row.get("min"), row.get("max")
        if low is None and high is None:
            raise LimitError(f"{config}: row {reading.row} has neither min nor max")
        windows[reading.row] = Window(low, high, row.get("unit", ""), tuple(corners))
    return windows


def read_samples(values):
    """{row: {corner: {sample: value}}} and {row: unit} for the tester rows in a values.csv from signoff."""
    values = Path(values)
    if not values.is_file():
        raise LimitError(f"{values}: no such file; the sign-off run that writes it did not run or failed")
    wanted = {reading.row for reading in READINGS}
    samples = {}
    units = {}
    with values.open(newline="") as file:
        reader = csv.reader(file)
        header = next(reader, None)
        if header != COLUMNS:
            raise LimitError(f"{values}: header {header}, not {COLUMNS}")
        for line_number, fields in enumerate(reader, 2):
            if not fields:
                continue
            if len(fields) != len(COLUMNS):
                raise LimitError(f"{values}:{line_number}: {len(fields)} fields, not {len(COLUMNS)}")
            row, where, text, unit, _ = fields
            if row not in wanted:
                continue
            match = _WHERE.fullmatch(where)
            if not match:
                raise LimitError(f"{values}:{line_number}: {where!r} is not a corner and sample")
            try:
                value = float(text)
            except ValueError:
                raise LimitError(f"{values}:{line_number}: {text!r} is not a number") from None
            if not math.isfinite(value):
                raise LimitError(f"{values}:{line_number}: {text} where a finite number belongs")
            if units.setdefault(row, unit) != unit:
                raise LimitError(f"{values}:{line_number}: unit {unit!r} after {units[row]!r}")
            corner, sample = match.group(1), int(match.group(2))
            by_sample = samples.setdefault(row, {}).setdefault(corner, {})
            if sample in by_sample:
                raise LimitError(f"{values}:{line_number}: {row} {where} twice")
            by_sample[sample] = value
    return samples, units


def corner_limit(values):
    """Mean minus and plus 4 sigma, with the sample standard deviation."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2:
        raise LimitError("a sigma needs at least two samples")
    mean = values.mean()
    sigma = values.std(ddof=1)
    return mean - SIGMAS * sigma, mean + SIGMAS * sigma, sigma


def joined_limit(by_corner, corners=SIGNOFF_CORNERS, row="row"):
    """The widest of the corners' limits, with the corner that sets each end."""
    missing = [corner for corner in corners if corner not in by_corner]
    if missing:
        raise LimitError(f"{row}: no samples at {', '.join(missing)}")
    extra = sorted(set(by_corner) - set(corners))
    if extra:
        raise LimitError(f"{row}: samples at {', '.join(extra)}, which its row does not run at")

    low = high = None
    sigma = {}
    for corner in corners:
        by_sample = by_corner[corner]
        if sorted(by_sample) != list(range(1, SAMPLES + 1)):
            raise LimitError(f"{row}: {len(by_sample)} samples at {corner}, not samples 1 to {SAMPLES}")
        corner_low, corner_high, sigma[corner] = corner_limit(list(by_sample.values()))
        if low is None or corner_low < low[0]:
            low = (corner_low, corner)
        if high is None or corner_high > high[0]:
            high = (corner_high, corner)
    return Limit(low[0], high[0], low[1], high[1], sigma)


def rounded(limit, decimals):
    """Limits rounded outwards to the printed digits, so that the printed range still holds 4 sigma."""
    # the scaled value is first rounded to 6 places, so that 0.26 does not floor to 0.259
    scale = 10 ** decimals
    return math.floor(round(limit.low * scale, 6)) / scale, math.ceil(round(limit.high * scale, 6)) / scale


def outside(low, high, window):
    """What of a rounded limit lies outside its window, or an empty list."""
    faults = []
    if window.low is not None and low < window.low:
        faults.append(f"low limit {low:g} is under the window's {window.low:g}")
    if window.high is not None and high > window.high:
        faults.append(f"high limit {high:g} is over the window's {window.high:g}")
    return faults


def window_text(window):
    if window.low is not None and window.high is not None:
        return f"{window.low:g} to {window.high:g}"
    if window.low is not None:
        return f"at least {window.low:g}"
    return f"at most {window.high:g}"


def tester_limits(values, config):
    """The table's lines and the faults, for a values.csv and the configuration that holds the tester rows."""
    windows = read_windows(config)
    samples, units = read_samples(values)
    lines = ["| reading | conditions | min | max | unit | design window | set by | largest sigma |",
             "|---|---|---|---|---|---|---|---|"]
    faults = []
    for reading in READINGS:
        window = windows[reading.row]
        if reading.row not in samples:
            raise LimitError(f"{values}: no samples of row {reading.row}")
        if units[reading.row] != window.unit:
            raise LimitError(f"{values}: row {reading.row} in {units[reading.row]!r}, its row in {window.unit!r}")
        limit = joined_limit(samples[reading.row], window.corners, reading.row)
        low, high = rounded(limit, reading.decimals)
        faults += [f"{reading.row}: {fault}" for fault in outside(low, high, window)]

        worst = max(limit.sigma, key=limit.sigma.get)
        digits = reading.decimals + 1
        lines.append(f"| {reading.name} | {reading.conditions} | {low:.{reading.decimals}f} | "
                     f"{high:.{reading.decimals}f} | {window.unit} | {window_text(window)} | "
                     f"{limit.low_corner}, {limit.high_corner} | {limit.sigma[worst]:.{digits}f} ({worst}) |")
    return lines, faults


def write_datasheet(datasheet, lines):
    """Replaces the table between the datasheet's two markers."""
    datasheet_part.replace_marked(datasheet, BEGIN, END, lines, LimitError)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="values.csv left by signoff")
    parser.add_argument("--config", default="signoff/culvert.toml", help="configuration with the tester rows")
    parser.add_argument("--datasheet", help="markdown file whose marked table is rewritten")
    args = parser.parse_args(argv)

    try:
        lines, faults = tester_limits(args.values, args.config)
    except LimitError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    for fault in faults:
        print(f"error: {fault}", file=sys.stderr)
    if faults:
        return 1

    if args.datasheet:
        try:
            write_datasheet(args.datasheet, lines)
        except LimitError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
