"""Datasheet plots from a finished `signoff run signoff/culvert.toml` and the two-tone run record.

    python3 doc/plots/plot_datasheet.py [CLONE]

CLONE is the checkout whose build/signoff holds the run (default: this one). Noise by term and the model's
IIP3 come from the model bench's command.log at each corner, the transistor two-tone points from the record
that `make two-tone` gave; the titles name the commit of each.
"""
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from culvert import two_tone  # noqa: E402
sys.path.insert(0, str(Path(__file__).resolve().parent))
from plot_results import commit, netlist_source  # noqa: E402

CLONE = Path(sys.argv[1]).resolve() if len(sys.argv) > 1 else ROOT
RUN = CLONE / "build" / "signoff" / "culvert" / "spec"
RECORD = ROOT / "doc" / "runs" / "2026-12-25-two-tone-2.md"
HERE = Path(__file__).resolve().parent
CORNERS = ["tt", "ss_cold", "ff_hot"]
TERMS = ["transconductor", "switch_white", "switch_flicker", "loads", "lo_port"]


def model_figures(corner):
    log = RUN / "model" / corner / "command.log"
    if not log.is_file():
        sys.exit(f"{log} does not exist")
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = re.match(r"^(\w+) = (\S+)", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    if "nf_ssb_db" not in figures:
        sys.exit(f"{log} holds no noise figure")
    return figures


def noise_by_term():
    figure, axis = plt.subplots(figsize=(5, 3), dpi=100)
    bottom = np.zeros(len(CORNERS))
    for term in TERMS:
        shares = []
        for corner in CORNERS:
            key = f"nf_share_{term}_pct"
            figures = model_figures(corner)
            if key not in figures:
                sys.exit(f"the model bench at {corner} printed no {key}")
            shares.append(figures[key])
        axis.bar(CORNERS, shares, bottom=bottom, label=term.replace("_", " "))
        bottom += shares
    labels = [f"{corner}\nNF {model_figures(corner)['nf_ssb_db']:.1f} dB" for corner in CORNERS]
    axis.set_xticks(range(len(CORNERS)), labels)
    axis.set_ylabel("share of output noise (%)")
    axis.set_title(f"SSB noise estimate by term, model bench\n"
                   f"{netlist_source(CLONE, 'culvert', 'model_gain_agreement')}, commit {commit(CLONE)}", fontsize=9)
    axis.legend(fontsize=8, loc="center left", bbox_to_anchor=(1, 0.5))
    figure.tight_layout()
    figure.savefig(HERE / "noise_by_term.png")


def two_tone_lines():
    text = RECORD.read_text()
    lines = text.splitlines()
    recorded = re.search(r"commit (\w{7})", text)
    if not recorded:
        sys.exit(f"{RECORD} names no commit")
    corners = [corner for corner in ("ss_cold", "ff_hot") if two_tone.parse(lines, f"two_tone_{corner}")]
    if not corners:
        sys.exit(f"{RECORD} holds no two_tone readings")
    figure, axes = plt.subplots(1, len(corners), figsize=(4.5 * len(corners), 4.4), dpi=100, squeeze=False)
    for axis, corner in zip(axes[0], corners):
        readings = sorted(two_tone.parse(lines, f"two_tone_{corner}"), key=lambda reading: reading.level_dbm)
        result = two_tone.intercept(readings)
        model_iip3 = model_figures(corner).get("iip3_dbm")
        if model_iip3 is None:
            sys.exit(f"the model bench at {corner} printed no iip3_dbm")
        levels = np.array([reading.level_dbm for reading in readings])
        tones = np.array([two_tone.tone_db(reading) for reading in readings])
        products = np.array([two_tone.product_db(reading) for reading in readings])

        # tone line through the lowest fitted level; each product line meets it at its intercept
        anchor = readings[[reading.level_dbm for reading in readings].index(min(result.levels_dbm))]
        gain = two_tone.tone_db(anchor) - anchor.level_dbm
        sweep = np.linspace(levels[0], max(model_iip3, result.iip3_dbm) + 3, 50)
        axis.plot(sweep, sweep + gain, color="tab:blue", linewidth=1, label="tone, slope 1")
        axis.plot(sweep, 3 * sweep + gain - 2 * model_iip3, color="tab:red", linewidth=1,
                  label=f"product, model IIP3 {model_iip3:.1f} dBm")
        axis.plot(sweep, 3 * sweep + gain - 2 * result.iip3_dbm, color="tab:red", linewidth=1, linestyle=":",
                  label=f"product, transistor IIP3 {result.iip3_dbm:.1f} dBm")
        axis.plot(levels, tones, "o", color="tab:blue", markersize=4, label="tone, transistors")
        axis.plot(levels, products, "s", color="tab:red", markersize=4, label="product, transistors")
        axis.set_ylim(products.min() - 10, max(tones.max(), gain + sweep[-1]) + 5)
        axis.set_xlabel("each tone, available power (dBm)")
        axis.set_ylabel("differential IF (dBV)")
        axis.set_title(f"{corner}, transistors on commit {recorded.group(1)}, model on {commit(CLONE)}", fontsize=9)
        axis.legend(fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.2), ncol=2)
    figure.tight_layout()
    figure.savefig(HERE / "two_tone.png")


if __name__ == "__main__":
    noise_by_term()
    two_tone_lines()
