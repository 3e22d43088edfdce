# Sign-off run of 2026-12-24

Command: `signoff run signoff/culvert.toml`, run whole on commit d52312d (2026-12-24), every leaf cell simulated from its xschem netlist, no layout.
Verdict line: `SIGNOFF OPEN culvert (not signed off): 1 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults`.
The open items are the rows of the model and the sequencer, which are not built yet and are listed in `signoff/pending`.

## Table written by the run (spec/table.md)

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RF pad voltage to differential IF, whole circuit on transistors, transient | at least 10 | 13.267 | dB | tt | 13.267 | 13.267 | met on the schematic |
| RF pad voltage to differential IF, whole circuit on transistors, transient, extracted core | at least 10 | 13.062 | dB | ss_cold | 13.062 | 13.294 | met on the schematic |
| SSB noise figure estimate from .noise and the LPTV method, 50 ohm source through the match, 1 MHz IF | at most 24 | 13.13 | dB | ff_hot | 12.39 | 13.13 | met on the schematic |
| supply power with the LO running and test mode off | at most 0.9 | 0.30562 | mW | tt | 0.30562 | 0.30562 | met on the schematic |
| differential IF DC offset, untrimmed, LO running, mean and 3 sigma over fixed-seed mismatch samples | at least -40, at most 40 | -13.094 | mV | tt, 3sigma of 30 samples | -13.094 | 12.081 | met on the schematic |
| each routed node's DC value reproduced at the test pin into 100 pF, RF idle | at least -3, at most 3 | -0.0805 | mV | ss_cold | -0.0805 | 0.015573 | met on the schematic |
| time from selection until the test pin is within 3 mV of the routed node | at most 20 | 12.885 | us | ss_cold | 1.4595 | 12.885 | met on the schematic |
| conversion gain with the test mux present but off, against the mixer without it | at least -0.2, at most 0.2 | -0.005765 | dB | ff_hot | -0.005765 | -0.005765 | met on the schematic |
| input IIP3 from the model, available power of the 50 ohm source through the match | at least -18 |  | dBm |  |  |  | not measured |
| model conversion gain minus the transistor transient at the same corner | at least -0.5, at most 0.5 |  | dB |  |  |  | not measured |
| from the supply reaching 90 percent until the bias reference current is within 2 percent of its final value, each supply ramp | at most 10 | 5.849 | us | ss_cold | 0 | 5.849 | met on the schematic |
| self-checking bench of the test sequencer against its reference model | at most 0 |  |  |  |  |  | not measured |
| outputs still unknown after reset in the Icarus reset test | at most 0 |  |  |  |  |  | not measured |
| worst setup slack of the routed sequencer at the slow and at the fast corner, 5 percent derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the routed sequencer at the slow and at the fast corner, 5 percent derate | at least 0 |  | ns |  |  |  | not measured |
| violations left after detailed routing of the sequencer | at most 0 |  |  |  |  |  | not measured |
| timing derate that the flow applied before reporting slack | at least 5 |  | % |  |  |  | not measured |
| SSB noise figure estimate at typical | at most 18 | 12.39 | dB | tt | 12.39 | 12.39 | met on the schematic (stretch) |
| supply power, LO running, test mode off | at most 0.6 | 0.30562 | mW | tt | 0.30562 | 0.30562 | met on the schematic (stretch) |
| the headline figure: 10 dB of conversion gain at under half a milliwatt | at most 0.5 | 0.30562 | mW | tt | 0.30562 | 0.30562 | met on the schematic (stretch) |

## Conversion bench operating point (run.log of each corner)

| corner | reference current (uA) | x, LO idle (V) | x, LO running (V) | if_p, LO idle (V) | rf pad amplitude for 1 mV from 50 ohm (mV) |
|---|---|---|---|---|---|
| tt | 10.01 | 0.290 | 0.419 | 1.356 | 2.75 |
| ss_cold | 7.94 | 0.254 | 0.387 | 1.231 | 2.55 |
| ff_hot | 13.74 | 0.356 | 0.476 | 1.431 | 2.77 |
