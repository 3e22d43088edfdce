# Sign-off run of 2026-12-24 on the extracted core

Command: `make signoff` in a clean clone of commit d5934bd, which builds the netlists and the layout and runs `signoff run` whole on `signoff/culvert.toml` and then on `signoff/core.toml`.
It took 3 min 36 s of wall time on 8 cores.
culvert_core was simulated from its Magic extraction (capacitance only, 529 fF of wiring), culvert_bias and culvert_test_mux from their xschem netlists.
The sign-off table marks every row of `signoff/culvert.toml` "met on the schematic" because the bias block and the test mux have no layout.

Verdict lines:

    SIGNOFF OPEN culvert (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
    SIGNOFF PASS core: 6 passed; not applicable: lef, rebuilt, goals

The open items of `signoff/culvert.toml` are the rows of the model and the sequencer, which are not built yet and are listed in `signoff/pending`.

## signoff/culvert.toml (spec/table.md)

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RF pad voltage to differential IF, whole circuit on transistors, transient | at least 10 | 13.559 | dB | tt | 13.559 | 13.559 | met on the schematic |
| RF pad voltage to differential IF, whole circuit on transistors, transient, extracted core | at least 10 | 13.395 | dB | ss_cold | 13.395 | 13.559 | met on the schematic |
| SSB noise figure estimate from .noise and the LPTV method, 50 ohm source through the match, 1 MHz IF | at most 24 | 13.1 | dB | ff_hot | 12.57 | 13.1 | met on the schematic |
| supply power with the LO running and test mode off | at most 0.9 | 0.33392 | mW | tt | 0.33392 | 0.33392 | met on the schematic |
| differential IF DC offset, untrimmed, LO running, mean and 3 sigma over fixed-seed mismatch samples | at least -40, at most 40 | 16.095 | mV | tt, 3sigma of 30 samples | -14.288 | 16.095 | met on the schematic |
| each routed node's DC value reproduced at the test pin into 100 pF, RF idle | at least -3, at most 3 | -0.097 | mV | ss_cold | -0.097 | 0.013206 | met on the schematic |
| time from selection until the test pin is within 3 mV of the routed node | at most 20 | 13.018 | us | ss_cold | 1.4403 | 13.018 | met on the schematic |
| conversion gain with the test mux present but off, against the mixer without it | at least -0.2, at most 0.2 | -0.0052914 | dB | ff_hot | -0.0052914 | -0.0052914 | met on the schematic |
| input IIP3 from the model, available power of the 50 ohm source through the match | at least -18 |  | dBm |  |  |  | not measured |
| model conversion gain minus the transistor transient at the same corner | at least -0.5, at most 0.5 |  | dB |  |  |  | not measured |
| from the supply reaching 90 percent until the bias reference current is within 2 percent of its final value, each supply ramp | at most 10 | 3.9375 | us | ss_cold | 0 | 3.9375 | met on the schematic |
| self-checking bench of the test sequencer against its reference model | at most 0 |  |  |  |  |  | not measured |
| outputs still unknown after reset in the Icarus reset test | at most 0 |  |  |  |  |  | not measured |
| worst setup slack of the routed sequencer at the slow and at the fast corner, 5 percent derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the routed sequencer at the slow and at the fast corner, 5 percent derate | at least 0 |  | ns |  |  |  | not measured |
| violations left after detailed routing of the sequencer | at most 0 |  |  |  |  |  | not measured |
| timing derate that the flow applied before reporting slack | at least 5 |  | % |  |  |  | not measured |
| SSB noise figure estimate at typical | at most 18 | 12.57 | dB | tt | 12.57 | 12.57 | met on the schematic (stretch) |
| supply power, LO running, test mode off | at most 0.6 | 0.33392 | mW | tt | 0.33392 | 0.33392 | met on the schematic (stretch) |
| the headline figure: 10 dB of conversion gain at under half a milliwatt | at most 0.5 | 0.33392 | mW | tt | 0.33392 | 0.33392 | met on the schematic (stretch) |
| conversion gain of every fixed-seed mismatch sample at the slow cold corner, where the bias current is lowest | at least 10 | 13.05 | dB | ss_cold sample 9 | 13.05 | 13.637 | met on the schematic |

Fault `startup_injection_removed` was caught by the row bias_startup.

## signoff/core.toml

| item | result |
|---|---|
| drc | no violation in Magic's full rules or the KLayout deck |
| lvs | 19 devices and 10 ports match |
| pex | 529.0 fF of wiring, capacitance only |
| core_conversion_gain (at least 12 dB, the project's own) | 13.569 dB at tt, 13.413 dB at ss_cold, 13.547 dB at ff_hot |
| area | 8202.4 um2 |
| fault switch_drain_on_wrong_if | caught by lvs |

## Noise estimate at tt

From the noise bench's log: c = 0.641, alpha = 0.876, Cp = 122.4 fF.
Shares of the output noise: transconductor 74.7 %, switch white 13.8 %, loads 8.6 %, LO port 2.8 %, switch flicker 0.07 %.
