# Two-tone runs of 2026-12-25 with every analog block drawn

Command: `make two-tone` in a clean clone of commit c62f933, which runs `signoff sim benches/two_tone.toml two_tone` at ss_cold and then at ff_hot, with culvert_core, culvert_bias and culvert_test_mux from their extractions.
The deck drives two equal tones at 403.5 and 403.75 MHz from the 50 ohm source through the coil and the pad, with the LO at 402.5 MHz, and reads the tones at 1.0 and 1.25 MHz and the third-order products at 0.75 and 1.5 MHz on exact DFT bins of the IF.
`benches/two_tone_fit.py` takes the intercept only between neighbouring levels whose tone slope is 1 and product slope 3 within 0.05.
The two corners took 49 min together, with the CI run, the crossings and two helpers' work sharing the machine.
The run folder is emptied when the next corner starts, so the ss_cold readings below come from a second run of the same corner, `signoff sim benches/two_tone.toml two_tone --corner ss_cold` on the same clone, whose fit printed the same figures as the first to every digit.
These runs are outside CI.

## ss_cold

Readings as the deck printed them (level of each tone in dBm at the source, then the low product, the low tone, the high tone and the high product, in V at the differential IF).

    two_tone_ss_cold -60 1.73067E-07 0.00710841 0.00706165 1.54123E-07
    two_tone_ss_cold -55 9.38902E-07 0.0126392 0.012556 9.16076E-07
    two_tone_ss_cold -50 5.24516E-06 0.0224674 0.0223196 5.15421E-06
    two_tone_ss_cold -45 2.91949E-05 0.0399053 0.0396426 2.87074E-05
    two_tone_ss_cold -40 0.000159195 0.0706953 0.0702292 0.00015657
    two_tone_ss_cold -35 0.000813665 0.12427 0.123447 0.000800577

Fit: iip3_transistor_dbm = -13.692, iip3_spread_db = 0.066, three levels used from -55 to -45 dBm.
Slopes between neighbouring levels: tones 0.9998, 0.9993, 0.9979, 0.9934, 0.9799; products 2.9376, 2.9886, 2.9822, 2.9465, 2.8341.
The pair from -60 to -55 dBm misses the product slope (2.94) where the products are under 0.2 uV, and the pairs from -45 dBm up miss it as compression begins.

## ff_hot

    two_tone_ff_hot -60 9.36313E-08 0.00837454 0.00835633 7.19753E-08
    two_tone_ff_hot -55 5.04415E-07 0.0148913 0.014859 4.99725E-07
    two_tone_ff_hot -50 2.8419E-06 0.0264762 0.0264187 2.81925E-06
    two_tone_ff_hot -45 1.60056E-05 0.0470549 0.0469528 1.58687E-05
    two_tone_ff_hot -40 9.01504E-05 0.0835238 0.0833425 8.93672E-05
    two_tone_ff_hot -35 0.000512486 0.147659 0.147338 0.000508177

Fit: iip3_transistor_dbm = -10.336, iip3_spread_db = 0.106, five levels used from -55 to -35 dBm.
Slopes between neighbouring levels: tones 0.9999, 0.9997, 0.9990, 0.9968, 0.9898; products 2.9255, 3.0033, 3.0027, 3.0028, 3.0189.

## Model against the transistors

The model's figures are from the sign-off run on commit a6287a4, whose circuit is the same (doc/runs/2026-12-25-signoff-3.md).

| corner | model (dBm) | two-tone transient (dBm) | model minus transistors (dB) |
|---|---|---|---|
| ss_cold | -15.99 | -13.69 | -2.30 |
| ff_hot | -11.92 | -10.34 | -1.58 |

At both corners the model is pessimistic, so the iip3 row, which the specification sets on the model, does not rest on an optimistic figure.
Against the run on commit 389af68 (doc/runs/2026-12-25-two-tone.md) the transistors' IIP3 fell by 0.39 dB at ss_cold and 0.95 dB at ff_hot, after the pair's dummies moved into its diffusion, the bias's replica branches were halved and the bias and test mux were drawn.
