"""Plots for the README from a finished sign-off of `signoff/culvert.toml` and `signoff/culvert_iq.toml`.

    python3 doc/plots/plot_results.py [CLONE]

CLONE is the checkout whose build/signoff holds the runs (default: this one). The titles name the commit of
that checkout and whether each row was met on extracted layouts or on schematics, as the run's table says.
The tt conversion deck is rerun once to write the IF waveform.
"""
import csv
import re
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
CORNERS = ["tt", "ss_cold", "ff_hot"]


def config_rows(clone, config):
    """{row name: about} of a configuration and the files it includes."""
    path = clone / "signoff" / f"{config}.toml"
    data = tomllib.loads(path.read_text())
    rows = {spec["name"]: spec["about"] for spec in data.get("spec", [])}
    if "include" in data:
        rows.update(config_rows_file(clone / data["include"]))
    return rows


def config_rows_file(path):
    return {spec["name"]: spec["about"] for spec in tomllib.loads(path.read_text()).get("spec", [])}


def netlist_source(clone, config, row):
    """'extracted layout' or 'schematic', from the status that the run's table gives the row."""
    about = config_rows(clone, config)[row]
    table = clone / "build" / "signoff" / config / "spec" / "table.md"
    for line in table.read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if cells and cells[0] == about:
            status = cells[-1]
            if status.startswith("met on the schematic"):
                return "schematic"
            if status.startswith("met"):
                return "extracted layout"
            sys.exit(f"{table}: row {row} is {status!r}")
    sys.exit(f"{table} has no row {row}")


def values(clone, config, row):
    path = clone / "build" / "signoff" / config / "spec" / "values.csv"
    found = {item["where"]: float(item["value"]) for item in csv.DictReader(path.open()) if item["row"] == row}
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        sys.exit(f"{path}: no {row} at {', '.join(missing)}")
    return [found[corner] for corner in CORNERS]


def commit(clone):
    done = subprocess.run(["git", "-C", str(clone), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if done.returncode != 0:
        sys.exit(f"{clone} is not a git checkout")
    return done.stdout.strip()


def gain_by_corner(clone):
    series = [("culvert_mixer", "culvert", "conversion_gain", "o", "tab:blue"),
              ("culvert_mixer_iq, I", "culvert_iq", "conversion_gain_i", "s", "tab:green"),
              ("culvert_mixer_iq, Q", "culvert_iq", "conversion_gain_q", "x", "tab:purple")]
    sources = {netlist_source(clone, config, row) for _, config, row, _, _ in series}
    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=100)
    gains = []
    for label, config, row, marker, color in series:
        points = values(clone, config, row)
        gains += points
        axis.plot(CORNERS, points, marker=marker, color=color, linestyle="none", markersize=7, label=label)
    axis.axhline(10, color="tab:red", linestyle="--", label="limit, 10 dB")
    axis.axhline(13, color="0.5", linestyle=":", label="culvert_mixer target, 13 dB")
    axis.set_ylim(9.5, max(gains) + 0.5)
    axis.set_ylabel("conversion gain (dB)")
    axis.set_title(f"{' and '.join(sorted(sources))}, transient, commit {commit(clone)}", fontsize=10)
    axis.legend(loc="lower right", fontsize=8)
    axis.grid(axis="y", color="0.9")
    figure.tight_layout()
    figure.savefig(HERE / "gain_by_corner.png")


def if_waveform(clone):
    run = clone / "build" / "signoff" / "culvert" / "spec"
    deck = (run / "conversion" / "tt" / "run.sp").read_text()
    if "let v_if" not in deck:
        sys.exit("the tt conversion deck has no v_if vector")
    source = re.search(r"^xrf .* vrf=(\S+) frf=(\S+)", deck, re.M)
    if not source:
        sys.exit("the tt conversion deck has no rf source line")
    deck = deck.replace(".endc", "wrdata if_wave.txt v_if\n.endc", 1)
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "run.sp").write_text(deck)
        cells = run / "conversion" / "tt" / "cells.spice"
        (Path(folder) / "cells.spice").write_text(cells.read_text())
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, check=True, capture_output=True)
        data = np.loadtxt(Path(folder) / "if_wave.txt")
    time, v_if = data[:, 0], data[:, 1]
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    step = np.median(np.diff(time))
    points = max(1, int(round(1/402.5e6/step)))
    averaged = np.convolve(v_if, np.ones(points)/points, mode="same")
    window = (time >= 1e-6) & (time <= time[-1] - points*step)
    axis.plot(time[window]*1e6, v_if[window]*1e3, linewidth=0.3, color="0.7", label="with LO feedthrough")
    axis.plot(time[window]*1e6, averaged[window]*1e3, color="tab:blue", label="averaged over one LO period")
    legend = axis.legend(loc="upper right", fontsize=8)
    for line in legend.get_lines():
        line.set_linewidth(2)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("if_p - if_n (mV)")
    frequency = float(source.group(2)) / 1e6
    level = source.group(1)
    level = f"{level[:-1]} mV" if level.endswith("m") else f"{level} V"
    axis.set_title(f"culvert_mixer at tt, {level} at {frequency:g} MHz from 50 ohm\n"
                   f"{netlist_source(clone, 'culvert', 'conversion_gain')}, commit {commit(clone)}", fontsize=9)
    low, high = axis.get_ylim()
    axis.set_ylim(low, high + 0.35 * (high - low))
    figure.tight_layout()
    figure.savefig(HERE / "if_output_tt.png")


if __name__ == "__main__":
    clone = Path(sys.argv[1]).resolve() if len(sys.argv) > 1 else ROOT
    gain_by_corner(clone)
    if_waveform(clone)
