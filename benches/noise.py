#!/usr/bin/env python3
"""Noise bench: the SSB noise figure estimate of culvert_mixer at one corner.

ngspice has no periodic noise analysis, so every figure printed here is an estimate. The densities come from
.noise at the quiescent point and the switching from one LO period of a transient, combined by the method of
"Periodic Time-Varying Noise in Current-Commutating CMOS Mixers" (B. Guo and G. Wen, Progress In
Electromagnetics Research, 2011), Section 2, with the tail node solved over the LO period with its capacitance.
"""

import os
import subprocess
import sys
from pathlib import Path

# one blas thread: signoff runs benches side by side, and a thread pool made the small tail solves a hundred
# times slower on a loaded machine
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).absolute().parent.parent))

from culvert import lptv, measure, netlist  # noqa: E402
from culvert.bench import F_IF, F_LO, SINGLE, BenchError, Corner, check_bias, read_cells  # noqa: E402

SETTLE = 1e-6


def main():
    corner = Corner("noise")
    cells = read_cells(SINGLE, corner.netlist)
    switches = netlist.Switches(SINGLE, cells)

    period = measure.lo_period(corner, SINGLE, switches, "transient", SETTLE)
    print(f"iref_ua = {period.iref_ua:.4g} estimate input from the transient")
    print(f"iref_nominal_ua = {period.nominal_ua:.4g} estimate input from the bench copy of RB")
    check_bias(period.iref_ua, period.nominal_ua, "the transient")

    gm1, gm2 = measure.gm_waveforms(corner, switches, period.bias)
    peak = int(np.argmax(gm1))
    s_switch, v_flicker = measure.switch_noise(corner, switches, period.bias[0][peak], gm1[peak])
    cp = measure.checked_tail_capacitance(corner, SINGLE, switches.tail)

    s_trans, s_src, s_gate, s_load = measure.densities(corner, SINGLE, cells, switches)
    result = lptv.estimate(gm1, gm2, cp, F_LO, F_IF, s_trans, s_src, s_gate, s_switch, v_flicker, s_load,
                           orders=measure.ORDERS)
    measure.check_truncation(gm1, gm2, cp, result)
    figures = {
        "nf_ssb_db": result.nf_db,
        "c_gain": result.c,
        "alpha": result.alpha,
        "beta": result.beta,
        "beta_eff": result.beta_eff,
        "cp_ff": cp * 1e15,
        "gm1_max_ms": result.gm1_max * 1e3,
        **{f"share_{name}_pct": share * 100 for name, share in result.shares().items()},
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g} estimate from .noise and the LPTV method")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError, subprocess.SubprocessError) as error:
        print(f"noise bench: {error}", file=sys.stderr)
        sys.exit(1)
