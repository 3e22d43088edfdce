# Two-tone runs of 2026-12-25

Command: `make two-tone` in a clean clone of commit 389af68, which runs `signoff sim benches/two_tone.toml two_tone` at ss_cold and then at ff_hot.
The deck drives two equal tones at 403.5 and 403.75 MHz from the 50 ohm source through the coil and the pad, with the LO at 402.5 MHz, and reads the tones at 1.0 and 1.25 MHz and the third-order products at 0.75 and 1.5 MHz on exact DFT bins of the IF.
culvert_core was simulated from its extraction, culvert_bias and culvert_test_mux from their schematics.
`benches/two_tone_fit.py` takes the intercept only between neighbouring levels whose tone slope is 1 and product slope 3 within 0.05.
These runs are outside CI; ss_cold took 23 min, with the sign-off run sharing the machine, and ff_hot 18 min.

## ss_cold

Readings as the deck printed them (level of each tone in dBm at the source, then the low product, the low tone, the high tone and the high product, in V at the differential IF).
The copy of this run's log was taken before its -35 dBm line was written, and the folder is emptied when the next corner starts.
The -35 dBm line below is from an earlier run of the same deck on the same netlists, whose other five lines are equal to these to every printed digit, and this run's printed slopes between -40 and -35 dBm (tone 0.9824, product 2.9463) follow from it to the fourth decimal.

    two_tone_ss_cold -60 1.53027E-07 0.00713049 0.00708326 1.62853E-07
    two_tone_ss_cold -55 8.64455E-07 0.0126787 0.0125947 8.31294E-07
    two_tone_ss_cold -50 4.78756E-06 0.0225393 0.0223899 4.69638E-06
    two_tone_ss_cold -45 2.69345E-05 0.0400412 0.0397757 2.64279E-05
    two_tone_ss_cold -40 0.000150646 0.0709791 0.0705081 0.000147811
    two_tone_ss_cold -35 0.000821369 0.124949 0.124117 0.000806169

Fit: iip3_transistor_dbm = -13.303, iip3_spread_db = 0.068, four levels used from -55 to -40 dBm.
Slopes between neighbouring levels: tones 0.9998, 0.9995, 0.9983, 0.9945, 0.9824; products 2.8998, 2.9735, 3.0008, 2.9906, 2.9463.
The pair from -60 to -55 dBm misses the product slope (2.90) because the products there are under 0.2 uV, and the pair from -40 to -35 dBm misses it (2.95) as compression begins.

The model at ss_cold in the sign-off run on the same commit reads -15.38 dBm, 2.08 dB below the transistors, so it is pessimistic at this corner and the iip3 row, judged on the model, stands on the safe side.

## ff_hot

    two_tone_ff_hot -60 8.82448E-08 0.00837546 0.00835702 4.25582E-08
    two_tone_ff_hot -55 4.07979E-07 0.0148931 0.0148604 3.99401E-07
    two_tone_ff_hot -50 2.28509E-06 0.0264799 0.0264218 2.26695E-06
    two_tone_ff_hot -45 1.28667E-05 0.047065 0.0469617 1.2756E-05
    two_tone_ff_hot -40 7.25516E-05 0.0835614 0.083378 7.19238E-05
    two_tone_ff_hot -35 0.00041169 0.147841 0.147517 0.000408149

Fit: iip3_transistor_dbm = -9.392, iip3_spread_db = 0.088, five levels used from -55 to -35 dBm.
Slopes between neighbouring levels: tones 0.9999, 0.9997, 0.9991, 0.9972, 0.9912; products 2.6598, 2.9931, 3.0023, 3.0047, 3.0157.
The pair from -60 to -55 dBm misses the product slope (2.66), where the low product is 0.04 uV.

The model at ff_hot reads -10.67 dBm, 1.28 dB below the transistors.

## Model against the transistors

| corner | model (dBm) | two-tone transient (dBm) | model minus transistors (dB) |
|---|---|---|---|
| ss_cold | -15.38 | -13.30 | -2.08 |
| ff_hot | -10.67 | -9.39 | -1.28 |

At both corners the model is pessimistic, so the iip3 row, which the specification sets on the model, does not rest on an optimistic figure.
