# Sign-off run of 2026-12-25, after the third review's repairs

Command: `make signoff` in a clean clone of commit bed986e, which builds the netlists, the layout and the sequencer's gate netlist through the OpenROAD flow, and runs `signoff run` whole on `signoff/culvert.toml` and then on `signoff/core.toml`.
It took 12 min 1 s of wall time on 8 cores, with `make tester-limits` running in another clone of the same commit for its first 5 min.
culvert_core was simulated from its Magic extraction (capacitance only, 529 fF of wiring), culvert_bias, culvert_test_mux and the sequencer's cells from their netlists.
The sign-off tool marks every analog row "met on the schematic" because the bias block and the test mux have no layout.
`signoff/pending` was empty.

Verdict lines:

    SIGNOFF PASS culvert: 2 passed; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals
    SIGNOFF PASS core: 5 passed; not applicable: lock, lef, rebuilt, goals

The lock check read "not applicable" because the clone had no shared folder beside it.
`python3 -m culvert.tester_limits build/signoff/culvert/spec/values.csv`, which `make test` runs after the sign-off, exited 0 on the same build.

## signoff/culvert.toml (spec/table.md)

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RF pad voltage to differential IF, whole circuit on transistors, transient | at least 10 | 13.528 | dB | tt | 13.528 | 13.528 | met on the schematic |
| RF pad voltage to differential IF, whole circuit on transistors, transient, extracted core | at least 10 | 13.348 | dB | ss_cold | 13.348 | 13.528 | met on the schematic |
| SSB noise figure estimate from .noise and the LPTV method, 50 ohm source through the match, 1 MHz IF | at most 24 | 13.82 | dB | ss_cold | 13.16 | 13.82 | met on the schematic |
| supply power with the LO running and test mode off | at most 0.9 | 0.31525 | mW | tt | 0.31525 | 0.31525 | met on the schematic |
| differential IF DC offset, untrimmed, LO running, mean and 3 sigma over fixed-seed mismatch samples | at least -40, at most 40 | 15.946 | mV | tt, 3sigma of 30 samples | -15.183 | 15.946 | met on the schematic |
| each routed node's DC value reproduced at the test pin into 100 pF, RF idle | at least -3, at most 3 | -0.0906 | mV | ss_cold | -0.0906 | 0.0141 | met on the schematic |
| time from selection until the test pin is within 3 mV of the routed node | at most 20 | 13.047 | us | ss_cold | 1.4392 | 13.047 | met on the schematic |
| conversion gain with the test mux present but off, against the mixer without it | at least -0.2, at most 0.2 | -0.0076293 | dB | ff_hot | -0.0076293 | -0.0076293 | met on the schematic |
| input IIP3 from the model, available power of the 50 ohm source through the match | at least -18 | -16.03 | dBm | ss_cold | -16.03 | -11.98 | met on the schematic |
| model conversion gain minus the transistor transient at the same corner | at least -0.5, at most 0.5 | -0.1288 | dB | ss_cold | -0.1288 | -0.01386 | met on the schematic |
| from the supply reaching 90 percent until the bias reference current is within 2 percent of its final value, each supply ramp | at most 10 | 3.925 | us | ss_cold | 0 | 3.925 | met on the schematic |
| self-checking bench of the test sequencer against its reference model | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs still unknown after reset in the Icarus reset test | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack of the routed sequencer at the slow and at the fast corner, 5 percent derate | at least 0 | 297.83 | ns | tt | 297.83 | 297.83 | met |
| worst hold slack of the routed sequencer at the slow and at the fast corner, 5 percent derate | at least 0 | 0.1199 | ns | tt | 0.1199 | 0.1199 | met |
| violations left after detailed routing of the sequencer | at most 0 | 0 |  | tt | 0 | 0 | met |
| timing derate that the flow applied before reporting slack | at least 5 | 5 | % | tt | 5 | 5 | met |
| SSB noise figure estimate at typical | at most 18 | 13.16 | dB | tt | 13.16 | 13.16 | met on the schematic (stretch) |
| supply power, LO running, test mode off | at most 0.6 | 0.31525 | mW | tt | 0.31525 | 0.31525 | met on the schematic (stretch) |
| the headline figure: 10 dB of conversion gain at under half a milliwatt | at most 0.5 | 0.31525 | mW | tt | 0.31525 | 0.31525 | met on the schematic (stretch) |
| x with RF and LO idle, every mismatch sample; at least 0.2 V keeps M3 saturated (its source plus vdsat is at most 0.16 V), at most 0.45 V is the highest x at which the test pin was shown to settle through RX and the x gate | at least 0.2, at most 0.45 | 0.41387 | V | ff_hot sample 15 | 0.27102 | 0.41387 | met on the schematic |
| if_p with RF and LO idle, every mismatch sample; at least 0.95 V keeps the switch saturated at the LO peak (vlocm + 0.28 V - Vt is at most 0.75 V) and is the bottom of the IF mux gate's checked range, which only conducts better above it | at least 0.95 | 1.1124 | V | ss_cold sample 15 | 1.1124 | 1.426 | met on the schematic |
| if_n with RF and LO idle, every mismatch sample; the same floor as if_p | at least 0.95 | 1.1326 | V | ss_cold sample 16 | 1.1326 | 1.3926 | met on the schematic |
| vbias_test with RF and LO idle, every mismatch sample; 0.6 to 0.9 V is the range over which the vbias_test mux gate stays under 3.8 kohm at ss_cold | at least 0.6, at most 0.9 | 0.69136 | V | ff_hot sample 27 | 0.69136 | 0.74356 | met on the schematic |
| supply current with RF and LO idle and test mode off, every mismatch sample; 500 uA is the specification's 0.9 mW at the 1.8 V test supply | at most 500 | 246.69 | uA | ff_hot sample 7 | 129.5 | 246.69 | met on the schematic |
| supply current with the LO running, RF idle and test mode off, every mismatch sample; 500 uA is the specification's 0.9 mW at the 1.8 V test supply | at most 500 | 249.01 | uA | ff_hot sample 7 | 131.41 | 249.01 | met on the schematic |
| if_p minus if_n with the LO running and RF idle, every mismatch sample; the window is the specification's IF offset limit | at least -40, at most 40 | 18.389 | mV | ff_hot sample 23 | -12.94 | 18.389 | met on the schematic |
| conversion gain of every fixed-seed mismatch sample at the slow cold corner, where the bias current is lowest | at least 10 | 12.999 | dB | ss_cold sample 6 | 12.999 | 13.771 | met on the schematic |
| supply power with the LO running and test mode off, the headline half milliwatt at every corner | at most 0.5 | 0.47052 | mW | ff_hot | 0.22769 | 0.47052 | met on the schematic |
| conversion gain at every corner against the design's 13 dB target, which keeps 3 dB over the specification's 10 dB | at least 13 | 13.348 | dB | ss_cold | 13.348 | 13.528 | met on the schematic |
| the model's c of the switching pair minus the pair's c probed in the whole-circuit transient at the same corner; 0.06 dB over the largest error seen, and an IF load left out of the model (0.28 dB on transistors) falls outside | at least -0.15, at most 0.15 | -0.08909 | dB | ss_cold | -0.08909 | -0.01509 | met on the schematic |
| model conversion gain minus the transistor transient at the same corner, inside the locked 0.5 dB row | at least -0.3, at most 0.3 | -0.1288 | dB | ss_cold | -0.1288 | -0.01386 | met on the schematic |
| test pin minus the node the sequencer has just selected, 19.8 us after the selection, x and then if_p | at least -3, at most 3 | 0.0083529 | mV | ss_cold | -6.3317e-06 | 0.0083529 | met on the schematic |
| most mux selects on together while the sequencer steps from x through its break cycle to if_p | at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |

Faults, each run on a patched copy:

| fault | where | caught by |
|---|---|---|
| startup_injection_removed | culvert_bias schematic | bias_startup: no settling time printed at tt, ss_cold and ff_hot |
| gm_replica_full_size | culvert_bias schematic | conversion_gain: 2.99 dB at ss_cold, 3 corners from 2.99 to 4.04 dB |
| sequencer_selects_ungated | rtl/culvert_sequencer.sv | sequencer_bench: 250 failures |

## signoff/core.toml

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| culvert_core alone with the bias block, RF pad voltage to differential IF, transient on the extracted core | at least 12 | 13.369 | dB | ss_cold | 13.369 | 13.542 | met |
| switching pair fingers out of the order A A B B B B A A (M1A M2A M2B M1B), read from the built GDS | at most 0 | 0 | fingers | tt | 0 | 0 | met |
| switching pair dummies missing from the two at each end in the row's diffusion | at most 0 | 0 | fingers | tt | 0 | 0 | met |
| switching pair dummies on their own diffusion or off the gate pitch | at most 0 | 0 | fingers | tt | 0 | 0 | met |
| load resistors out of the order RLP RLN between their dummies, read from the built GDS | at most 0 | 0 | fingers | tt | 0 | 0 | met |
| load dummies missing from the one at each end of the array | at most 0 | 0 | fingers | tt | 0 | 0 | met |
| load dummies off the array pitch | at most 0 | 0 | fingers | tt | 0 | 0 | met |

| item | result |
|---|---|
| drc | no violation in Magic's full rules or the KLayout deck |
| lvs | 19 devices and 10 ports match |
| pex | 529.2 fF of wiring, capacitance only |
| core_conversion_gain | 13.542 dB at tt, 13.369 dB at ss_cold, 13.507 dB at ff_hot |
| finger_order | 0 fingers out of order, 0 dummies missing, 0 dummies apart, for the switching pair and the loads |
| area | 8202.4 um2 |
| fault switch_drain_on_wrong_if | caught by lvs |
| fault switch_left_dummies_dropped | caught by switch_dummies_missing: 2 fingers |

## Model against transistors

From the model bench's log at each corner (`model`, command.log).

| figure | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|
| c of the model | 0.5898 | 0.5850 | 0.5850 | tail solved over the LO period, per current delivered to the tail |
| c of the pair on transistors | 0.5944 | 0.5910 | 0.5860 | whole-circuit transient, currents at the probes |
| c, model minus transistors (dB) | -0.067 | -0.089 | -0.015 | row model_c_agreement, within 0.15 |
| IF current per current injected at x (check) | 0.5771 | 0.5691 | 0.5753 | two-tone transient of the pair |
| share of M3's current delivered to the tail | 0.9727 | 0.9649 | 0.9788 | model, M3's admittance at x |
| Cp at the LO; at twice the LO (fF) | 167.9; 151.6 | 174.7; 163.5 | 161.6; 138.9 | ac probe at the tail |
| M3's admittance at x (uS) | 134.9 | 135.7 | 131.9 | ac into M3 at the tail |
| pair's output conductance at the IF (uS) | 9.92 | 7.77 | 15.26 | model |
| Gm at the RF, x held (mS) | 1.168 | 1.043 | 1.319 | ac |
| Zload at 1 MHz (kohm) | 7.606 | 8.383 | 6.825 | ac of the loads with the IF amplifier input |
| kin | 0.9150 | 0.9231 | 0.9056 | ac at the RF |
| conversion gain, model (dB) | 13.38 | 13.17 | 13.38 | c Gm d Zload kin |
| conversion gain, transistors (dB) | 13.48 | 13.30 | 13.39 | the model bench's transient at reltol = 1e-5 |
| model minus transistors (dB) | -0.100 | -0.129 | -0.014 | rows model_gain_agreement (0.5) and model_gain_agreement_tight (0.3) |
| SSB noise figure, estimate (dB) | 13.16 | 13.82 | 13.52 | .noise densities and the LPTV tail solution |
| transconductor IIP3 at its gate (mV) | 568.2 | 521.5 | 667.0 | dc sweep of M3 |
| pair IIP3 in tail current (uA) | 361.4 | 260.3 | 667.7 | two-tone transient of the pair |
| input IIP3, model (dBm) | -15.17 | -16.03 | -11.98 | row iip3 at ss_cold and ff_hot, at least -18 |
| offset 3 sigma, model (mV) | 15.81 | 15.19 | 18.12 | kit mismatch coefficients and the drawn sizes |

The conversion bench's transient runs at the default tolerance and reads 0.05 dB above the model bench's (13.53, 13.35 and 13.50 dB).
The model's IIP3 fell by 0.65 dB at ss_cold and by 1.31 dB at ff_hot against the run on commit 389af68 (-15.38 and -10.67 dBm), with the pair's part falling from 279.3 to 260.3 uA and from 870.6 to 667.7 uA.
Between the two runs the pair's dummies moved into its diffusion, the bias's replica branches were halved and the model bench was changed, and this run does not separate their shares.
The two-tone transient of the whole circuit was not rerun.

## Other figures from the logs

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| conversion: power (mW) | 0.315 | 0.228 | 0.471 |
| conversion: bias reference current (uA) | 10.08 | 7.95 | 13.96 |
| conversion: x, LO idle (V) | 0.324 | 0.286 | 0.394 |
| conversion: if_p and if_n, LO idle (V) | 1.286 | 1.159 | 1.363 |
| noise: alpha; beta_eff; c of the noise tail (gm only, Cp at the LO, drains held) | 0.748; 0.059; 0.597 | 0.701; 0.056; 0.583 | 0.779; 0.073; 0.606 |
| offset: mean and 3 sigma of 30 samples at tt (mV) | -15.18 to 15.95 | not run | not run |
| test_mode: pin minus x, 19.8 us after selection (mV) | 0.0025 | 0.0084 | 0.0006 |
| startup: worst settling (us) | 1.76 | 3.92 | 0.20 |

The sequencer's Icarus bench printed failures = 0 and the reset test unknown_outputs = 0.
The flow reported a setup slack of 297.83 ns and a hold slack of 0.12 ns at its fast corner with a 5.00 % derate, and no violation after detailed routing.
