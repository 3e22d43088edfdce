# Fault gm_replica_full_size through the model bench

Command: in a clone of commit 389af68 with `tests/faults/gm_replica_full_size.patch` applied, `make netlists layout`, then `signoff sim signoff/culvert.toml model --corner tt` and `signoff sim signoff/culvert.toml conversion --corner tt`.
The patch enters the vgm replica MRG of culvert_bias at the full size of M3 (72 um in eight fingers) where it stands for M3 at one eighth, so vgm settles low and M3 runs at a fraction of its current.
culvert_core was simulated from its extraction and culvert_bias from the patched schematic.

| figure | without the fault (sign-off run, tt) | with the fault (tt) |
|---|---|---|
| reference current (uA) | 10.08 | 10.08 |
| supply power (mW) | 0.334 | 0.177 |
| Gm at the RF (mS) | 1.148 | 0.573 |
| c | 0.6125 | 0.5621 |
| Cp (fF) | 122.4 | 108.0 |
| conversion gain, model (dB) | 13.79 | 6.93 |
| conversion gain, transistors (dB) | 13.56 | 6.89 |
| cg_error_db | +0.230 | +0.039 |
| SSB noise figure, estimate (dB) | 13.04 | 16.15 |
| offset 3 sigma, model (mV) | 15.16 | 7.95 |
| input IIP3, model (dBm) | -13.67 | not measured |

The bias loop itself is untouched, so the reference current and its guard read nominal, and the fault shows in the figures that follow M3's current.
The model follows the transistors to 0.04 dB with the fault in, so the gain loss is M3's transconductance and the pair's coefficient, as the model's factors say.
With the tail current at about half, the pair's two-tone products never reached slopes of 1 and 3 within 0.05 at neighbouring levels (slopes 3.28 and 2.57), so the model bench printed every other figure, no IIP3, and exited with status 1.
The conversion bench with the fault read 6.89 dB at tt, and in the sign-off run's fault check the row conversion_gain read 6.55 to 7.33 dB over the three corners, under its 10 dB limit.
