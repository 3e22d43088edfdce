# Sign-off run of 2026-12-25

Command: `make signoff` in a clean clone of commit 389af68, which builds the netlists, the layout and the sequencer's gate netlist through the OpenROAD flow, and runs `signoff run` whole on `signoff/culvert.toml` and then on `signoff/core.toml`.
It took 12 min 53 s of wall time on 8 cores, with a two-tone run and a fault copy's model bench on the same machine for part of that time.
culvert_core was simulated from its Magic extraction (capacitance only, 529 fF of wiring), culvert_bias, culvert_test_mux and the sequencer's cells from their netlists.
The sign-off tool marks every analog row "met on the schematic" because the bias block and the test mux have no layout.
`signoff/pending` held one row, the datasheet, which has no check.

Verdict lines:

    SIGNOFF PASS culvert: 2 passed; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals
    SIGNOFF PASS core: 5 passed; not applicable: lock, lef, rebuilt, goals

The lock check read "not applicable" because the clone had no shared folder beside it.

## signoff/culvert.toml (spec/table.md)

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RF pad voltage to differential IF, whole circuit on transistors, transient | at least 10 | 13.559 | dB | tt | 13.559 | 13.559 | met on the schematic |
| RF pad voltage to differential IF, whole circuit on transistors, transient, extracted core | at least 10 | 13.395 | dB | ss_cold | 13.395 | 13.559 | met on the schematic |
| SSB noise figure estimate from .noise and the LPTV method, 50 ohm source through the match, 1 MHz IF | at most 24 | 13.62 | dB | ss_cold | 13.04 | 13.62 | met on the schematic |
| supply power with the LO running and test mode off | at most 0.9 | 0.33392 | mW | tt | 0.33392 | 0.33392 | met on the schematic |
| differential IF DC offset, untrimmed, LO running, mean and 3 sigma over fixed-seed mismatch samples | at least -40, at most 40 | 16.095 | mV | tt, 3sigma of 30 samples | -14.288 | 16.095 | met on the schematic |
| each routed node's DC value reproduced at the test pin into 100 pF, RF idle | at least -3, at most 3 | -0.097 | mV | ss_cold | -0.097 | 0.013206 | met on the schematic |
| time from selection until the test pin is within 3 mV of the routed node | at most 20 | 13.018 | us | ss_cold | 1.4403 | 13.018 | met on the schematic |
| conversion gain with the test mux present but off, against the mixer without it | at least -0.2, at most 0.2 | -0.0052914 | dB | ff_hot | -0.0052914 | -0.0052914 | met on the schematic |
| input IIP3 from the model, available power of the 50 ohm source through the match | at least -18 | -15.38 | dBm | ss_cold | -15.38 | -10.67 | met on the schematic |
| model conversion gain minus the transistor transient at the same corner | at least -0.5, at most 0.5 | 0.3983 | dB | ff_hot | 0.1266 | 0.3983 | met on the schematic |
| from the supply reaching 90 percent until the bias reference current is within 2 percent of its final value, each supply ramp | at most 10 | 3.9375 | us | ss_cold | 0 | 3.9375 | met on the schematic |
| self-checking bench of the test sequencer against its reference model | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs still unknown after reset in the Icarus reset test | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack of the routed sequencer at the slow and at the fast corner, 5 percent derate | at least 0 | 297.83 | ns | tt | 297.83 | 297.83 | met |
| worst hold slack of the routed sequencer at the slow and at the fast corner, 5 percent derate | at least 0 | 0.1199 | ns | tt | 0.1199 | 0.1199 | met |
| violations left after detailed routing of the sequencer | at most 0 | 0 |  | tt | 0 | 0 | met |
| timing derate that the flow applied before reporting slack | at least 5 | 5 | % | tt | 5 | 5 | met |
| SSB noise figure estimate at typical | at most 18 | 13.04 | dB | tt | 13.04 | 13.04 | met on the schematic (stretch) |
| supply power, LO running, test mode off | at most 0.6 | 0.33392 | mW | tt | 0.33392 | 0.33392 | met on the schematic (stretch) |
| the headline figure: 10 dB of conversion gain at under half a milliwatt | at most 0.5 | 0.33392 | mW | tt | 0.33392 | 0.33392 | met on the schematic (stretch) |
| conversion gain of every fixed-seed mismatch sample at the slow cold corner, where the bias current is lowest | at least 10 | 13.05 | dB | ss_cold sample 9 | 13.05 | 13.637 | met on the schematic |
| test pin minus the node the sequencer has just selected, 19.8 us after the selection, x and then if_p | at least -3, at most 3 | 0.0084239 | mV | ss_cold | -6.2833e-06 | 0.0084239 | met on the schematic |
| most mux selects on together while the sequencer steps from x through its break cycle to if_p | at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |

Faults, each run on a patched copy:

| fault | where | caught by |
|---|---|---|
| startup_injection_removed | culvert_bias schematic | bias_startup: no settling time printed at tt, ss_cold and ff_hot |
| gm_replica_full_size | culvert_bias schematic | conversion_gain: 6.55 dB at ss_cold, 3 corners from 6.55 to 7.33 dB |
| sequencer_selects_ungated | rtl/culvert_sequencer.sv | sequencer_bench: 250 failures |

## signoff/core.toml

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| culvert_core alone with the bias block, RF pad voltage to differential IF, transient on the extracted core | at least 12 | 13.413 | dB | ss_cold | 13.413 | 13.569 | met |

| item | result |
|---|---|
| drc | no violation in Magic's full rules or the KLayout deck |
| lvs | 19 devices and 10 ports match |
| pex | 529 fF of wiring, capacitance only |
| core_conversion_gain | 13.569 dB at tt, 13.413 dB at ss_cold, 13.547 dB at ff_hot |
| area | 8202.4 um2 |
| fault switch_drain_on_wrong_if | caught by lvs |

## Model against transistors

From the model bench's log at each corner (`model`, command.log).
Every factor is taken from its own block simulation at the corner.

| figure | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|
| c | 0.6125 | 0.6045 | 0.6143 | LPTV of the pair with the tail solved over the LO period |
| c, pair alone, two-tone transient (check) | 0.5894 | 0.5878 | 0.5816 | transient of the pair |
| Cp (fF) | 122.4 | 123.5 | 122.8 | ac probe at the tail |
| Gm at the RF, x held (mS) | 1.148 | 1.015 | 1.311 | ac |
| Zload at 1 MHz (kohm) | 7.606 | 8.383 | 6.825 | ac of the loads with the IF amplifier input |
| kin | 0.9146 | 0.9225 | 0.9054 | ac at the RF |
| match gain | 2.691 | 2.440 | 2.798 | ac at the RF |
| conversion gain, model (dB) | 13.79 | 13.52 | 13.94 | c Gm Zload kin |
| conversion gain, transistors (dB) | 13.56 | 13.39 | 13.54 | whole-circuit transient |
| cg_error_db, model minus transistors | +0.230 | +0.127 | +0.398 | row model_gain_agreement, within 0.5 |
| SSB noise figure, estimate (dB) | 13.04 | 13.62 | 13.43 | .noise densities and the LPTV tail solution |
| transconductor IIP3 at its gate (mV) | 559.1 | 509.7 | 663.0 | dc sweep of M3 |
| pair IIP3 in tail current (uA) | 453.3 | 279.3 | 870.6 | two-tone transient of the pair |
| input IIP3, model (dBm) | -13.67 | -15.38 | -10.67 | row iip3 at ss_cold and ff_hot, at least -18 |
| offset one sigma, loads (mV) | 2.089 | 1.822 | 2.592 | kit mismatch coefficients and the drawn sizes |
| offset one sigma, switches (mV) | 4.601 | 4.252 | 5.508 | same |
| offset one sigma, transconductor (mV) | 0.0008 | 0.0003 | 0.0007 | same |
| offset 3 sigma, model (mV) | 15.16 | 13.88 | 18.26 | same |

The noise bench gave the same noise figures (13.04, 13.62 and 13.43 dB) and shares, because both take the densities through the same solver.
Its alpha reads 0.804, 0.773 and 0.810 at tt, ss_cold and ff_hot.

## Model offset against the offset bench

The offset bench ran 30 fixed-seed mismatch samples at tt on the extracted core.
Their differential IF offset has a mean of 0.90 mV and a sigma of 5.06 mV, so 3 sigma is 15.19 mV, and the samples lie between -11.99 and 11.37 mV.
The model's 3 sigma at tt is 15.16 mV, 0.2 % below the samples' figure; its largest part is the switching pair (4.60 mV one sigma), then the loads (2.09 mV).
Thirty samples give a sigma known to about 13 % (one standard error), so the agreement is closer than the sample count can show.
The reference current over the same samples has a sigma of 1.9 % of its 10.08 uA mean.

## Other figures from the logs

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| conversion: power (mW) | 0.334 | 0.237 | 0.508 |
| conversion: x, LO idle (V) | 0.318 | 0.279 | 0.388 |
| conversion: if_p and if_n, LO idle (V) | 1.307 | 1.188 | 1.371 |
| test_mux: vbias_test (V) | 0.720 | 0.738 | 0.700 |
| test_mode: pin minus x, 19.8 us after selection (mV) | 0.0025 | 0.0084 | 0.0006 |
| test_mode: pin minus if_p, 19.8 us after selection (mV) | -0.000004 | -0.000006 | -0.000005 |
| test_mode: x selected, cycles; break, cycles | 32.00; 1.00 | 32.00; 1.00 | 32.00; 1.00 |
| startup: worst settling (us) | 1.77 | 3.94 | 0.30 |

The sequencer's Icarus bench printed failures = 0 and the reset test unknown_outputs = 0.
The flow reported a setup slack of 297.83 ns and a hold slack of 0.12 ns (the fast corner; 0.82 ns at the slow one) with a 5.00 % derate, and no violation after detailed routing.
