# Sign-off of the drawn quadrature core, 2026-12-25

Command: `bash .ci/run` with CI=true in a clean clone of commit c42a8fe with a copy of the shared folder beside it, which runs `make clean` and `make test`: the Python tests, then `signoff run` whole on `signoff/culvert.toml`, `signoff/core.toml`, `signoff/bias.toml`, `signoff/test_mux.toml`, `signoff/core_iq.toml` and `signoff/culvert_iq.toml`.
It took 29 min 47 s of wall time on 8 cores with nothing else running, and exited 0 with 484 Python tests passed, the tester limits inside their windows and `signoff/pending` empty.
In `signoff/culvert_iq.toml` culvert_core_iq, culvert_bias and culvert_test_mux came from their extractions, so every row reads "met" except the two test_mode_iq rows, which run the six-channel sequencer's standard cells from their netlists ("met on the schematic").

Verdict lines:

    SIGNOFF PASS culvert: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
    SIGNOFF PASS core: 6 passed; not applicable: lef, rebuilt, goals
    SIGNOFF PASS bias: 6 passed; not applicable: lef, rebuilt, goals
    SIGNOFF PASS test_mux: 5 passed; not applicable: lef, rebuilt, goals, faults
    SIGNOFF PASS core_iq: 6 passed; not applicable: lef, rebuilt, goals
    SIGNOFF PASS culvert_iq: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals

## signoff/culvert_iq.toml (spec/table.md)

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RF pad voltage to the differential I output, whole quadrature mixer on transistors, transient | at least 10 | 15.593 | dB | ss_cold | 15.593 | 15.74 | met |
| RF pad voltage to the differential Q output, same transient | at least 10 | 15.587 | dB | ss_cold | 15.587 | 15.732 | met |
| image rejection from the I and Q outputs' amplitude ratio and phase error at 1 MHz, tone at 403.5 MHz, nominal devices | at least 30 | 65.549 | dB | ff_hot | 65.549 | 69.947 | met |
| image rejection of every fixed-seed mismatch sample, where switch threshold offsets set the I to Q gain error | at least 30 | 43.038 | dB | ss_cold sample 15 | 43.038 | 83.402 | met |
| supply power with the quadrature LO running and test mode off, the single mixer's half milliwatt | at most 0.5 | 0.4818 | mW | ff_hot | 0.23134 | 0.4818 | met |
| SSB noise figure estimate of one branch from .noise and the LPTV method with the four switches on the tail, 50 ohm source through the match, 1 MHz IF | at most 24 | 14.71 | dB | ss_cold | 13.91 | 14.71 | met |
| each of the six routed nodes reproduced at the test pin into 100 pF, from either rail, and x with the LO running | at least -3, at most 3 | 0.015467 | mV | ss_cold | -0.005 | 0.015467 | met |
| time from selection until the test pin is within 3 mV of the routed node | at most 20 | 13.312 | us | ss_cold | 1.3669 | 13.312 | met |
| from the supply reaching 90 percent until the bias reference current is within 2 percent of its final value, each supply ramp | at most 10 | 3.8067 | us | ss_cold | 0 | 3.8067 | met |
| self-checking bench of the six-channel test sequencer against its reference model | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs of the six-channel sequencer still unknown after reset in the Icarus reset test | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack of the routed six-channel sequencer at the slow and at the fast corner, 5 percent derate | at least 0 | 297.54 | ns | tt | 297.54 | 297.54 | met |
| worst hold slack of the routed six-channel sequencer at the slow and at the fast corner, 5 percent derate | at least 0 | 0.1277 | ns | tt | 0.1277 | 0.1277 | met |
| violations left after detailed routing of the six-channel sequencer | at most 0 | 0 |  | tt | 0 | 0 | met |
| timing derate that the flow applied before reporting slack | at least 5 | 5 | % | tt | 5 | 5 | met |
| test pin minus the node the six-channel sequencer has just selected, 19.8 us after the selection, x and then if_i_p | at least -3, at most 3 | 0.0077486 | mV | ss_cold | -0.0038305 | 0.0077486 | met on the schematic |
| most of the six mux selects on together while the sequencer steps from x through its break cycle to if_i_p | at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |

Faults: q_pair_on_i_lo (the Q pair's positive gate on lo_i_p, in the schematic and the drawing) was caught by image_rejection, 10.49 dB at ss_cold and 10.49 to 11.00 dB over the three corners; sequencer_wraps_at_four was caught by sequencer_iq_bench with 1024 failures.

Per corner, from values.csv:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| conversion gain, I (dB) | 15.74 | 15.59 | 15.65 |
| conversion gain, Q (dB) | 15.73 | 15.59 | 15.64 |
| image rejection, nominal devices (dB) | 67.35 | 69.95 | 65.55 |
| g and phi, nominal devices | 0.99914, -0.0034 deg | 0.99937, -0.0017 deg | 0.99895, -0.0055 deg |
| supply power (mW) | 0.321 | 0.231 | 0.482 |
| x with RF and LO idle, operating point (V) | 0.383 | 0.339 | 0.466 |
| bias start-up, worst ramp (us) | 1.40 | 3.81 | 0.17 |
| test pin minus node under the six-channel sequencer, x and if_i_p (mV) | 0.0013, -0.0001 | 0.0077, -0.0010 | -0.0038, -0.0018 |

## Image rejection over mismatch at ss_cold

Over the 30 fixed-seed samples g ranged from 0.9861 to 1.0086 with a standard deviation of 0.63 %, and phi from -0.071 to 0.044 degrees with one of 0.026 degrees.
The worst sample (15) read g = 0.9861, phi = -0.071 degrees and 43.04 dB; the best 83.40 dB.

## Noise estimate of one branch (noise_iq, command.log)

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| SSB noise figure, estimate (dB) | 13.91 | 14.71 | 14.19 |
| c of a branch | 0.4168 | 0.4119 | 0.4176 |
| alpha | 0.3612 | 0.3518 | 0.3626 |
| beta_eff | 0.0515 | 0.0523 | 0.0579 |
| Cp at x (fF) | 324.1 | 337.3 | 311.4 |

## signoff/core_iq.toml (spec/table.md)

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| culvert_core_iq alone with the bias block, RF pad voltage to the differential I and to the Q output, transient on both extractions | at least 12 | 15.606 | dB | ss_cold | 15.606 | 15.755 | met |
| switch row fingers out of the order I Q R J R J Q J I Q I R I R Q J in units of two (switches on if_i_p, if_q_p, if_q_n, if_i_n), read from the built GDS | at most 0 | 0 | fingers | tt | 0 | 0 | met |
| switch row dummies missing from the two at each end in the row's diffusion | at most 0 | 0 | fingers | tt | 0 | 0 | met |
| switch row dummies on their own diffusion or off the gate pitch | at most 0 | 0 | fingers | tt | 0 | 0 | met |
| load halves out of the order I R Q J R I J Q (loads on if_i_p, if_q_n, if_q_p, if_i_n) between their dummies | at most 0 | 0 | fingers | tt | 0 | 0 | met |
| load dummies missing from the one at each end of the array | at most 0 | 0 | fingers | tt | 0 | 0 | met |
| load dummies off the array pitch | at most 0 | 0 | fingers | tt | 0 | 0 | met |

DRC zero and LVS matched on culvert_core_iq (14835 um2, 914.8 fF of extracted wiring capacitance) and culvert_bias. The core alone gave 15.76 and 15.75 dB (I, Q) at tt, 15.61 and 15.61 at ss_cold and 15.67 and 15.66 at ff_hot.
Fault i_and_q_units_exchanged (the row's first two units drawn Q then I) was caught by iq_switch_finger_order with 4 fingers out of order; LVS still matched.

The values.csv of `signoff/culvert.toml`, `signoff/core.toml`, `signoff/bias.toml` and `signoff/test_mux.toml` were compared row by row with those of the CI run on commit cb5cc8b (run Q) and are identical, the test_mode rows included, although the sequencer's RTL now takes a channel count.
