# Sign-off of the quadrature mode, 2026-12-25

Command: `bash .ci/run` with CI=true in a clean clone of commit cb5cc8b with a copy of the shared folder beside it, which runs `make clean` and `make test`: the Python tests, then `signoff run` whole on `signoff/culvert.toml`, `signoff/core.toml`, `signoff/bias.toml`, `signoff/test_mux.toml` and `signoff/culvert_iq.toml`.
It took 22 min 48 s of wall time on 8 cores, with the quadrature crossings and the square-wave LO run on the same machine for its first 5 min, and exited 0 with 456 Python tests passed and `signoff/pending` empty.
In `signoff/culvert_iq.toml` culvert_bias and culvert_test_mux came from their extractions and the quadrature core's leaves (culvert_transconductor, culvert_switches, culvert_loads_iq) from their schematics, with the estimated wire loads that `spice/culvert_core_iq.spice` places at x and the IF nodes, so every row reads "met on the schematic".

Verdict lines:

    SIGNOFF PASS culvert: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
    SIGNOFF PASS core: 6 passed; not applicable: lef, rebuilt, goals
    SIGNOFF PASS bias: 6 passed; not applicable: lef, rebuilt, goals
    SIGNOFF PASS test_mux: 5 passed; not applicable: lef, rebuilt, goals, faults
    SIGNOFF PASS culvert_iq: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals

## signoff/culvert_iq.toml (spec/table.md)

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RF pad voltage to the differential I output, whole quadrature mixer on transistors, transient | at least 10 | 15.555 | dB | ss_cold | 15.555 | 15.678 | met on the schematic |
| RF pad voltage to the differential Q output, same transient | at least 10 | 15.555 | dB | ss_cold | 15.555 | 15.678 | met on the schematic |
| image rejection from the I and Q outputs' amplitude ratio and phase error at 1 MHz, tone at 403.5 MHz, nominal devices | at least 30 | 124.05 | dB | ss_cold | 124.05 | 134.24 | met on the schematic |
| image rejection of every fixed-seed mismatch sample, where switch threshold offsets set the I to Q gain error | at least 30 | 42.427 | dB | ss_cold sample 8 | 42.427 | 77.38 | met on the schematic |
| supply power with the quadrature LO running and test mode off, the single mixer's half milliwatt | at most 0.5 | 0.47987 | mW | ff_hot | 0.23219 | 0.47987 | met on the schematic |
| SSB noise figure estimate of one branch from .noise and the LPTV method with the four switches on the tail, 50 ohm source through the match, 1 MHz IF | at most 24 | 14.13 | dB | ff_hot | 13.57 | 14.13 | met on the schematic |
| each of the six routed nodes reproduced at the test pin into 100 pF, from either rail, and x with the LO running | at least -3, at most 3 | 0.01553 | mV | ss_cold | -0.0048 | 0.01553 | met on the schematic |
| time from selection until the test pin is within 3 mV of the routed node | at most 20 | 13.318 | us | ss_cold | 1.367 | 13.318 | met on the schematic |
| from the supply reaching 90 percent until the bias reference current is within 2 percent of its final value, each supply ramp | at most 10 | 3.8067 | us | ss_cold | 0 | 3.8067 | met on the schematic |

Fault q_pair_on_i_lo (both Q switch units on lo_i_p in place of lo_q_p) was caught by image_rejection: 10.54 dB at ss_cold, 10.54 to 11.03 dB over the three corners.

## Image rejection over mismatch at ss_cold

Over the 30 fixed-seed samples g had a sample standard deviation of 0.67 % (0.9850 to 1.0091) and phi one of 0.031 degrees, so mismatch shows as gain error, as finding Q1 of the design review expects.
The worst sample (8) read g = 0.9850, phi = -0.076 degrees and 42.43 dB.

## Noise estimate of one branch (noise_iq, command.log)

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| SSB noise figure, estimate (dB) | 13.57 | 14.12 | 14.13 |
| c of a branch | 0.4170 | 0.4128 | 0.4175 |
| alpha | 0.3618 | 0.3537 | 0.3626 |
| beta_eff | 0.0509 | 0.0513 | 0.0573 |
| Cp at x (fF) | 320.9 | 329.9 | 312.2 |

The other configurations gave the same figures as the sign-off run on commit a6287a4 (doc/runs/2026-12-25-signoff-3.md), whose circuits they share.
