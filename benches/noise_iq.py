#!/usr/bin/env python3
"""Noise bench of the quadrature mode: the SSB noise figure estimate of the I branch of culvert_mixer_iq at one
corner.

As in the noise bench of culvert_mixer, every figure is an estimate from .noise at the quiescent point and one
LO period of a transient, by the method of "Periodic Time-Varying Noise in Current-Commutating CMOS Mixers"
(B. Guo and G. Wen, Progress In Electromagnetics Research, 2011), Section 2. The tail node is solved over the LO
period with all four switch sides on it, so the Q switches load the tail and add their noise to the I output
through it.
"""

import os
import subprocess
import sys
from pathlib import Path

# one blas thread, as in the noise bench
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).absolute().parent.parent))

from culvert import lptv, measure, netlist  # noqa: E402
from culvert.bench import F_IF, F_LO, QUADRATURE, BenchError, Corner, check_bias, read_cells  # noqa: E402

SETTLE = 1e-6
BRANCH = "i"
SIDES = [("i", 1), ("i", -1), ("q", 1), ("q", -1)]


def main():
    corner = Corner("noise_iq")
    cells = read_cells(QUADRATURE, corner.netlist)
    switches = netlist.Switches(QUADRATURE, cells)

    period = measure.lo_period(corner, QUADRATURE, switches, "transient", SETTLE)
    print(f"iref_ua = {period.iref_ua:.4g} estimate input from the transient")
    print(f"iref_nominal_ua = {period.nominal_ua:.4g} estimate input from the bench copy of RB")
    check_bias(period.iref_ua, period.nominal_ua, "the transient")

    # gm of the four sides, and the white and flicker densities of the I branch's positive side
    gm = measure.gm_waveforms(corner, switches, period.bias)
    peak = int(np.argmax(gm[0]))
    s_switch, v_flicker = measure.switch_noise(corner, switches, period.bias[0][peak], gm[0][peak])
    cp = measure.checked_tail_capacitance(corner, QUADRATURE, switches.tail)

    s_trans, s_src, s_gate, s_load = measure.densities(corner, QUADRATURE, cells, switches, branch=0)
    found = lptv.periodic_branches(gm, SIDES, cp, F_LO, F_IF, measure.ORDERS)
    result = lptv.estimate_branch(found[BRANCH], F_LO, F_IF, s_trans, s_src, s_gate, s_switch, v_flicker, s_load)
    measure.check_branch_truncation(gm, SIDES, cp, BRANCH, result.transfers)

    # the Q branch must see the same switching a quarter period later
    quadrature = found["q"].at("p", -1) / found[BRANCH].at("p", -1)
    figures = {
        "nf_ssb_db": result.nf_db,
        "c_gain": result.c,
        "alpha": result.alpha,
        "beta_eff": result.beta_eff,
        "c_q_gain": found["q"].c,
        "q_phase_deg": float(np.degrees(np.angle(quadrature))),
        "cp_ff": cp * 1e15,
        "gm1_max_ms": result.gm1_max * 1e3,
        **{f"share_{name}_pct": share * 100 for name, share in result.shares().items()},
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g} estimate from .noise and the LPTV method, I branch")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError, subprocess.SubprocessError) as error:
        print(f"noise_iq bench: {error}", file=sys.stderr)
        sys.exit(1)
