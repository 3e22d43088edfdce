# Sign-off with the integrator's views, 2026-12-25

Command: `bash .ci/run` with CI=true in a clean clone of commit 2506e50 with a copy of the shared folder beside it, which runs `make clean` and `make test`: the Python tests, `make views`, then `signoff run` whole on `signoff/culvert.toml`, `signoff/core.toml`, `signoff/bias.toml`, `signoff/test_mux.toml`, `signoff/core_iq.toml` and `signoff/culvert_iq.toml`, and the tester limits at the sign-off corners.
It took 26 min 55 s of wall time on 8 cores with nothing else running, and exited 0 with 558 Python tests passed (5 min 3 s), the tester limits inside their windows and `signoff/pending` empty.
This run adds the lef check: `signoff/core.toml`, `signoff/bias.toml`, `signoff/test_mux.toml` and `signoff/core_iq.toml` name the LEF abstracts that `make views` writes.

Verdict lines:

    SIGNOFF PASS culvert: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
    SIGNOFF PASS core: 7 passed; not applicable: rebuilt, goals
    SIGNOFF PASS bias: 7 passed; not applicable: rebuilt, goals
    SIGNOFF PASS test_mux: 6 passed; not applicable: rebuilt, goals, faults
    SIGNOFF PASS core_iq: 7 passed; not applicable: rebuilt, goals
    SIGNOFF PASS culvert_iq: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals

lef check (size, pins, cover of each abstract):

    core culvert_core/cover pass - 0 pieces of metal under no PIN or OBS
    core culvert_core/pins pass - 10 pins
    core culvert_core/size pass - 112.06 by 73.2 um
    bias culvert_bias/cover pass - 0 pieces of metal under no PIN or OBS
    bias culvert_bias/pins pass - 5 pins
    bias culvert_bias/size pass - 100.75 by 56.78 um
    test_mux culvert_test_mux/cover pass - 0 pieces of metal under no PIN or OBS
    test_mux culvert_test_mux/pins pass - 11 pins
    test_mux culvert_test_mux/size pass - 21.46 by 14.755 um
    core_iq culvert_bias/cover pass - 0 pieces of metal under no PIN or OBS
    core_iq culvert_bias/pins pass - 5 pins
    core_iq culvert_bias/size pass - 100.75 by 56.78 um
    core_iq culvert_core_iq/cover pass - 0 pieces of metal under no PIN or OBS
    core_iq culvert_core_iq/pins pass - 14 pins
    core_iq culvert_core_iq/size pass - 127.89 by 116 um

The values.csv of all six configurations were compared row by row with those of run R (`.ci/run` on commit c42a8fe, `doc/runs/2026-12-25-signoff-iq-2.md`) and are identical.

The same command on commit 7d220e9, whose layout scripts take their drawing procedures from `layout/draw.tcl` (the four GDS unchanged on every layer), took 27 min 8 s and exited 0 with 558 Python tests passed, the same six verdict lines and `signoff/pending` empty; its values.csv matched this run's row for row in all six configurations.

On commit 1980552, where the tester limits and the pin tables share one routine to write the datasheet's marked parts, the same command took 27 min 31 s and exited 0 with 558 Python tests passed, the same six verdict lines and `signoff/pending` empty.
