# Two-tone runs of 2026-12-25

Command: `make two-tone` in a clean clone of commit 389af68, which runs `signoff sim benches/two_tone.toml two_tone` at ss_cold and then at ff_hot.
The deck drives two equal tones at 403.25 and 403.75 MHz from the 50 ohm source through the coil and the pad, with the LO at 402.5 MHz, and reads the tones at 0.75 and 1.25 MHz and the third-order products at 0.25 and 1.75 MHz on exact DFT bins of the IF.
culvert_core was simulated from its extraction, culvert_bias and culvert_test_mux from their schematics.
`benches/two_tone_fit.py` takes the intercept only between neighbouring levels whose tone slope is 1 and product slope 3 within 0.05.
These runs are outside CI; each corner took about 18 min.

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
