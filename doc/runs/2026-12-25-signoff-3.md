# Sign-off run of 2026-12-25 with every analog block drawn

Command: `make signoff` in a clean clone of commit a6287a4 with a copy of the shared folder beside it, which builds the netlists, the three layouts and the sequencer's gate netlist through the OpenROAD flow, and runs `signoff run` whole on `signoff/culvert.toml`, `signoff/core.toml`, `signoff/bias.toml` and `signoff/test_mux.toml`.
It took 16 min 17 s of wall time on 8 cores, with `make tester-limits` running in another clone for its first 4 min.
culvert_core, culvert_bias and culvert_test_mux were simulated from their Magic extractions (capacitance only: 529.2, 370.0 and 59.3 fF of wiring), the sequencer's cells from their netlists.
Every row of `signoff/culvert.toml` reads "met", apart from the two test_mode rows, which read "met on the schematic" because that bench runs culvert_top with the sequencer's standard cells, which have no layout of the project's.
`signoff/pending` was empty.

Verdict lines:

    SIGNOFF PASS culvert: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
    SIGNOFF PASS core: 6 passed; not applicable: lef, rebuilt, goals
    SIGNOFF PASS bias: 6 passed; not applicable: lef, rebuilt, goals
    SIGNOFF PASS test_mux: 5 passed; not applicable: lef, rebuilt, goals, faults

## signoff/culvert.toml (spec/table.md)

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RF pad voltage to differential IF, whole circuit on transistors, transient | at least 10 | 13.563 | dB | tt | 13.563 | 13.563 | met |
| RF pad voltage to differential IF, whole circuit on transistors, transient, extracted core | at least 10 | 13.37 | dB | ss_cold | 13.37 | 13.563 | met |
| SSB noise figure estimate from .noise and the LPTV method, 50 ohm source through the match, 1 MHz IF | at most 24 | 13.81 | dB | ss_cold | 13.15 | 13.81 | met |
| supply power with the LO running and test mode off | at most 0.9 | 0.31909 | mW | tt | 0.31909 | 0.31909 | met |
| differential IF DC offset, untrimmed, LO running, mean and 3 sigma over fixed-seed mismatch samples | at least -40, at most 40 | 16.529 | mV | tt, 3sigma of 30 samples | -15.666 | 16.529 | met |
| each routed node's DC value reproduced at the test pin into 100 pF, RF idle | at least -3, at most 3 | -0.0865 | mV | ss_cold | -0.0865 | 0.011997 | met |
| time from selection until the test pin is within 3 mV of the routed node | at most 20 | 12.938 | us | ss_cold | 1.3668 | 12.938 | met |
| conversion gain with the test mux present but off, against the mixer without it | at least -0.2, at most 0.2 | -0.015071 | dB | ff_hot | -0.015071 | -0.015071 | met |
| input IIP3 from the model, available power of the 50 ohm source through the match | at least -18 | -15.99 | dBm | ss_cold | -15.99 | -11.92 | met |
| model conversion gain minus the transistor transient at the same corner | at least -0.5, at most 0.5 | -0.1222 | dB | ss_cold | -0.1222 | -0.01152 | met |
| from the supply reaching 90 percent until the bias reference current is within 2 percent of its final value, each supply ramp | at most 10 | 3.8067 | us | ss_cold | 0 | 3.8067 | met |
| self-checking bench of the test sequencer against its reference model | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs still unknown after reset in the Icarus reset test | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack of the routed sequencer at the slow and at the fast corner, 5 percent derate | at least 0 | 297.83 | ns | tt | 297.83 | 297.83 | met |
| worst hold slack of the routed sequencer at the slow and at the fast corner, 5 percent derate | at least 0 | 0.1199 | ns | tt | 0.1199 | 0.1199 | met |
| violations left after detailed routing of the sequencer | at most 0 | 0 |  | tt | 0 | 0 | met |
| timing derate that the flow applied before reporting slack | at least 5 | 5 | % | tt | 5 | 5 | met |
| SSB noise figure estimate at typical | at most 18 | 13.15 | dB | tt | 13.15 | 13.15 | met (stretch) |
| supply power, LO running, test mode off | at most 0.6 | 0.31909 | mW | tt | 0.31909 | 0.31909 | met (stretch) |
| the headline figure: 10 dB of conversion gain at under half a milliwatt | at most 0.5 | 0.31909 | mW | tt | 0.31909 | 0.31909 | met (stretch) |
| x with RF and LO idle, every mismatch sample; at least 0.2 V keeps M3 saturated (its source plus vdsat is at most 0.16 V), at most 0.45 V is the highest x at which the test pin was shown to settle through RX and the x gate | at least 0.2, at most 0.45 | 0.41934 | V | ff_hot sample 2 | 0.26465 | 0.41934 | met |
| if_p with RF and LO idle, every mismatch sample; at least 0.95 V keeps the switch saturated at the LO peak (vlocm + 0.28 V - Vt is at most 0.75 V) and is the bottom of the IF mux gate's checked range, which only conducts better above it | at least 0.95 | 1.0936 | V | ss_cold sample 14 | 1.0936 | 1.391 | met |
| if_n with RF and LO idle, every mismatch sample; the same floor as if_p | at least 0.95 | 1.1068 | V | ss_cold sample 2 | 1.1068 | 1.3932 | met |
| vbias_test with RF and LO idle, every mismatch sample; 0.6 to 0.9 V is the range over which the vbias_test mux gate stays under 3.8 kohm at ss_cold | at least 0.6, at most 0.9 | 0.69359 | V | ff_hot sample 22 | 0.69359 | 0.74472 | met |
| supply current with RF and LO idle and test mode off, every mismatch sample; 500 uA is the specification's 0.9 mW at the 1.8 V test supply | at most 500 | 253.07 | uA | ff_hot sample 17 | 130.79 | 253.07 | met |
| supply current with the LO running, RF idle and test mode off, every mismatch sample; 500 uA is the specification's 0.9 mW at the 1.8 V test supply | at most 500 | 255.35 | uA | ff_hot sample 17 | 132.65 | 255.35 | met |
| if_p minus if_n with the LO running and RF idle, every mismatch sample; the window is the specification's IF offset limit | at least -40, at most 40 | 19.349 | mV | ff_hot sample 23 | -13.308 | 19.349 | met |
| conversion gain of every fixed-seed mismatch sample at the slow cold corner, where the bias current is lowest | at least 10 | 12.983 | dB | ss_cold sample 16 | 12.983 | 13.831 | met |
| supply power with the LO running and test mode off, the headline half milliwatt at every corner | at most 0.5 | 0.47859 | mW | ff_hot | 0.22963 | 0.47859 | met |
| conversion gain at every corner against the design's 13 dB target, which keeps 3 dB over the specification's 10 dB | at least 13 | 13.37 | dB | ss_cold | 13.37 | 13.563 | met |
| the model's c of the switching pair minus the pair's c probed in the whole-circuit transient at the same corner; 0.06 dB over the largest error seen, and an IF load left out of the model (0.28 dB on transistors) falls outside | at least -0.15, at most 0.15 | -0.06943 | dB | ss_cold | -0.06943 | 0.009431 | met |
| model conversion gain minus the transistor transient at the same corner, inside the locked 0.5 dB row | at least -0.3, at most 0.3 | -0.1222 | dB | ss_cold | -0.1222 | -0.01152 | met |
| test pin minus the node the sequencer has just selected, 19.8 us after the selection, x and then if_p | at least -3, at most 3 | 0.007561 | mV | ss_cold | -5.8676e-06 | 0.007561 | met on the schematic |
| most mux selects on together while the sequencer steps from x through its break cycle to if_p | at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |

Faults, each run on a patched copy:

| fault | where | caught by |
|---|---|---|
| startup_injection_removed | culvert_bias schematic and layout script | bias_startup: no settling time printed at ss_cold |
| gm_replica_full_size | culvert_bias schematic and layout script | conversion_gain: 3.15 dB at ss_cold, 3 corners from 3.15 to 4.17 dB |
| sequencer_selects_ungated | rtl/culvert_sequencer.sv | sequencer_bench: 250 failures |

## signoff/core.toml

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| culvert_core alone with the bias block, RF pad voltage to differential IF, transient on the extracted core | at least 12 | 13.424 | dB | ss_cold | 13.424 | 13.596 | met |
| switching pair fingers out of the order A A B B B B A A (M1A M2A M2B M1B), read from the built GDS | at most 0 | 0 | fingers | tt | 0 | 0 | met |
| switching pair dummies missing from the two at each end in the row's diffusion | at most 0 | 0 | fingers | tt | 0 | 0 | met |
| switching pair dummies on their own diffusion or off the gate pitch | at most 0 | 0 | fingers | tt | 0 | 0 | met |
| load resistors out of the order RLP RLN between their dummies, read from the built GDS | at most 0 | 0 | fingers | tt | 0 | 0 | met |
| load dummies missing from the one at each end of the array | at most 0 | 0 | fingers | tt | 0 | 0 | met |
| load dummies off the array pitch | at most 0 | 0 | fingers | tt | 0 | 0 | met |

DRC: no violation. LVS: 19 devices and 10 ports match. Area 8202.4 um2. Faults: switch_drain_on_wrong_if caught by LVS, switch_left_dummies_dropped caught by switch_dummies_missing (2 fingers).
The core_gain bench of this configuration runs culvert_bias from its schematic beside the extracted core, so its gain reads 0.03 to 0.05 dB above the conversion bench's.

## signoff/bias.toml

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| culvert_bias alone with its loads, reference current within 2 % of its final value after 1 us and 100 us supply ramps and from the full-supply operating point, on the extraction | at most 10 | 3.8067 | us | ss_cold | 0 | 3.8067 | met |
| MK (K) and MREF (R) fingers out of the order K K K K D D R R D D K K K K, three diffusions with a dummy at each inner end, read from the built GDS | at most 0 | 0 | fingers | tt | 0 | 0 | met |
| MK and MREF row's dummies missing from the one at each outer end in the row's diffusion | at most 0 | 0 | fingers | tt | 0 | 0 | met |
| MK and MREF row's outer dummies on their own diffusion or off the gate pitch | at most 0 | 0 | fingers | tt | 0 | 0 | met |
| MP1 (A) and MP2 (B) fingers out of the order A B B A, read from the built GDS | at most 0 | 0 | fingers | tt | 0 | 0 | met |
| pfet mirror row's dummies missing from the one at each end in the row's diffusion | at most 0 | 0 | fingers | tt | 0 | 0 | met |
| pfet mirror row's dummies on their own diffusion or off the gate pitch | at most 0 | 0 | fingers | tt | 0 | 0 | met |
| RB (A) and RRG (B) units out of the order A A B B B B A A A A B B B B A A, each unit named by its series chain's ends, read from the built GDS | at most 0 | 0 | units | tt | 0 | 0 | met |
| resistor array dummies missing from the one at each end | at most 0 | 0 | units | tt | 0 | 0 | met |
| resistor array dummies off the array pitch | at most 0 | 0 | units | tt | 0 | 0 | met |

DRC: no violation. LVS: 34 devices and 5 ports match. Area 5720.1 um2. Fault startup_injection_removed caught by bias_alone_startup (no settling time at ss_cold).

## signoff/test_mux.toml

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| test pin minus the selected node at the end of each selection, every node at both ends of its range, pin from 0 V and from vdd, 100 pF, extracted mux alone | at least -3, at most 3 | 0.023125 | mV | ss_cold | -0.013657 | 0.023125 | met |
| time from the select edge until the pin stays within 3 mV of the node, same cases | at most 20 | 13.807 | us | ss_cold | 1.8722 | 13.807 | met |

DRC: no violation. LVS: 21 devices and 11 ports match. Area 316.5 um2.

## Model against transistors

From the model bench's log at each corner (`model`, command.log).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| c of the model | 0.5895 | 0.5847 | 0.5844 |
| c of the pair on transistors | 0.5936 | 0.5893 | 0.5838 |
| c, model minus transistors (dB) | -0.060 | -0.069 | +0.009 |
| Cp at the LO (fF) | 169.7 | 176.5 | 163.5 |
| Gm at the RF, x held (mS) | 1.174 | 1.047 | 1.327 |
| share of M3's current delivered to the tail | 0.9729 | 0.9650 | 0.9790 |
| conversion gain, model (dB) | 13.42 | 13.20 | 13.43 |
| conversion gain, the model bench's transient (dB) | 13.51 | 13.32 | 13.45 |
| model minus transistors (dB) | -0.096 | -0.122 | -0.012 |
| SSB noise figure, estimate (dB) | 13.15 | 13.81 | 13.51 |
| transconductor IIP3 at its gate (mV) | 571.0 | 523.1 | 672.0 |
| pair IIP3 in tail current (uA) | 364.6 | 262.8 | 677.1 |
| input IIP3, model (dBm) | -15.14 | -15.99 | -11.92 |
| offset 3 sigma, model (mV) | 15.96 | 15.30 | 18.39 |

## Other figures from the logs

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| conversion: power (mW) | 0.319 | 0.230 | 0.479 |
| conversion: bias reference current (uA) | 10.22 | 8.05 | 14.20 |
| conversion: x, LO idle (V) | 0.327 | 0.288 | 0.400 |
| conversion: if_p and if_n, LO idle (V) | 1.280 | 1.155 | 1.352 |
| test_mux: vbias_test (V) | 0.721 | 0.738 | 0.701 |
| startup: worst settling (us) | 1.40 | 3.81 | 0.18 |

Against the run on commit bed986e, where culvert_bias and culvert_test_mux were simulated from their schematics with estimated wire loads, the reference current rose by 1.4 to 1.7 % because RB is drawn as eight 1.66 um units (design note on RB in array units), the power at ff_hot rose from 0.471 to 0.479 mW and the gain by 0.02 to 0.05 dB.
The conversion bench's 30 mismatch samples run at ss_cold in the sign-off; a run of the same bench at ff_hot with `signoff sim signoff/culvert.toml conversion --corner ff_hot` on the working tree of this commit put the power of its 30 samples between 0.457 and 0.506 mW, where the project's power row holds the nominal device at 0.479 mW.
