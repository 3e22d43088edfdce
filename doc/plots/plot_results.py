"""Plots for the README from a finished `signoff run signoff/culvert.toml`.

Reads the run's values.csv and reruns its tt conversion deck once to write the IF waveform.
"""
import csv
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[2]
RUN = ROOT / "build" / "signoff" / "culvert" / "spec"
HERE = Path(__file__).resolve().parent


def gain_by_corner():
    rows = list(csv.DictReader((RUN / "values.csv").open()))
    gains = {row["where"]: float(row["value"]) for row in rows if row["row"] == "conversion_gain"}
    if not gains:
        sys.exit("no conversion_gain values in the run")
    corners = list(gains)
    figure, axis = plt.subplots(figsize=(4, 3), dpi=100)
    axis.bar(corners, [gains[corner] for corner in corners], color="tab:blue")
    axis.axhline(10, color="tab:red", linestyle="--", label="limit")
    axis.set_ylabel("conversion gain (dB)")
    axis.set_title("schematic, transient")
    axis.legend(loc="lower right")
    figure.tight_layout()
    figure.savefig(HERE / "gain_by_corner.png")


def if_waveform():
    deck = (RUN / "conversion" / "tt" / "run.sp").read_text()
    if "let v_if" not in deck:
        sys.exit("the tt conversion deck has no v_if vector")
    deck = deck.replace(".endc", "wrdata if_wave.txt v_if\n.endc", 1)
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "run.sp").write_text(deck)
        cells = RUN / "conversion" / "tt" / "cells.spice"
        (Path(folder) / "cells.spice").write_text(cells.read_text())
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, check=True, capture_output=True)
        data = np.loadtxt(Path(folder) / "if_wave.txt")
    time, v_if = data[:, 0], data[:, 1]
    figure, axis = plt.subplots(figsize=(5, 3), dpi=100)
    step = np.median(np.diff(time))
    points = max(1, int(round(1/402.5e6/step)))
    averaged = np.convolve(v_if, np.ones(points)/points, mode="same")
    window = (time >= 1e-6) & (time <= time[-1] - points*step)
    axis.plot(time[window]*1e6, v_if[window]*1e3, linewidth=0.3, color="0.7", label="with lo feedthrough")
    axis.plot(time[window]*1e6, averaged[window]*1e3, color="tab:blue", label="averaged over one lo period")
    axis.legend(loc="upper right", fontsize=7)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("if_p - if_n (mV)")
    axis.set_title("tt, 1 mV at 403.5 MHz from 50 ohm")
    figure.tight_layout()
    figure.savefig(HERE / "if_output_tt.png")


if __name__ == "__main__":
    gain_by_corner()
    if_waveform()
