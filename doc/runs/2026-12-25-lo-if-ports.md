# LO port, IF port and LO feedthrough of both modes, 2026-12-25 (run G)

Command: `make lo-if-ports` in the working tree on top of commit 364efe7, in which the six benches, their two configurations and the target were not yet committed.
The target runs `signoff sim benches/lo_if_ports.toml BENCH --corner NAME --out build/lo_if_ports/BENCH-NAME` for lo_port, if_port and lo_feedthrough, and the same with `benches/lo_if_ports_iq.toml` for lo_port_iq, if_port_iq and lo_feedthrough_iq, at tt, ss_cold and ff_hot.
It took 22 min 51 s on a machine shared with other simulations and ended with exit status 0.
culvert_core or culvert_core_iq, culvert_bias and culvert_test_mux came from their extractions, so every figure below is from an extracted layout.
These runs are outside CI.

## Benches

Every bench drives the LO from the bench's 50 ohm sources at 402.5 MHz and 300 mV peak open-circuit on each pin, leaves rf_in on the bench RF source, loads each IF pair with the IF amplifier input model (0.5 pF a side and 200 kohm across), and prints no figure when the bias reference current is missing or more than 30 % from nominal.
Each figure is a Fourier sum over a whole number of periods after 1 us of settling.

| bench | stimulus | window | figures |
|---|---|---|---|
| lo_port, lo_port_iq | LO, RF idle | 0.4 us, 161 LO periods | voltage and current at each LO pin at 402.5 MHz, the current sensed between the source and the pin; series R and X, parallel R and C, the power delivered, and the available power of the source from its own emf and resistance |
| if_port, if_port_iq | LO with a 1 uA peak differential test current at 1 MHz across the IF load, RF idle; then LO with fifteen RF tones | 2 us | differential output impedance from the IF voltage and the current into the pins; conversion gain from the pad to the differential IF at each tone and the IF bandwidth |
| lo_feedthrough, lo_feedthrough_iq | LO, RF idle | 0.4 us, 161 LO periods | the 402.5 MHz and 805 MHz components at each IF pin and across the pair |

The output impedance is read with the bench's IF load in place, but the current is sensed between the pins and the load, so the load is not part of the figure.
In the quadrature mode each branch gets its own test current in its own transient, and the other branch is only loaded.
The RF tones lie at 402.5 MHz plus 1, 2, 4, 6, 7, 8, 9, 10, 11, 12, 14, 16, 20, 30 and 40 MHz, 0.2 mV each from 50 ohm behind the coil and pad of the bench RF source, all in one transient.
The gain of each tone is referred to its own voltage at the pad, as in the conversion benches, so the input match is not in the bandwidth.
The bandwidth is the frequency at which the gain falls 3 dB below its 1 MHz value, interpolated linearly in dB against log frequency between the two tones on either side.
The 1 MHz gains agree with the single-tone conversion benches at tt (13.565 against 13.563 dB from `signoff sim benches/crossings.toml conversion --corner tt`, and 15.740 and 15.732 dB for I and Q, the same as `signoff sim benches/crossings_iq.toml conversion_iq --corner tt` printed).
With 0.5 mV a tone the intermodulation of the fifteen tones moved the Q gain at 1 MHz by 0.006 dB, which is why the tones are 0.2 mV.

Only the IF bandwidth has a row, at least 3 MHz, because the 402.5 MHz LO puts the 405 MHz band edge at 2.5 MHz IF.
`signoff sim` shows the other figures in its printed line and in each run's log, and the row in `spec/table.md` as well.

## LO port

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| lo_p, series R + jX (ohm) | 2647 - j1318 | 2890 - j1467 | 2390 - j1197 |
| lo_p, parallel R (kohm) | 3.30 | 3.63 | 2.99 |
| lo_p, parallel C (pF) | 0.060 | 0.055 | 0.066 |
| power into lo_p (dBm) | -18.79 | -19.19 | -18.37 |
| lo_n, series R + jX (ohm) | 2633 - j1334 | 2872 - j1486 | 2379 - j1210 |
| lo_n, parallel R (kohm) | 3.31 | 3.64 | 3.00 |
| lo_n, parallel C (pF) | 0.061 | 0.056 | 0.067 |
| power into lo_n (dBm) | -18.80 | -19.20 | -18.38 |
| available from each 50 ohm source (dBm) | -6.48 | -6.48 | -6.48 |

| figure, culvert_mixer_iq | tt | ss_cold | ff_hot |
|---|---|---|---|
| lo_i_p, series R + jX (ohm) | 1354 - j655 | 1483 - j724 | 1220 - j599 |
| lo_i_n, series R + jX (ohm) | 1368 - j635 | 1500 - j701 | 1231 - j583 |
| lo_q_p, series R + jX (ohm) | 1328 - j646 | 1452 - j713 | 1199 - j593 |
| lo_q_n, series R + jX (ohm) | 1345 - j634 | 1472 - j698 | 1212 - j583 |
| lo_i_p, parallel R (kohm); C (pF) | 1.67; 0.114 | 1.84; 0.105 | 1.51; 0.128 |
| lo_i_n, parallel R (kohm); C (pF) | 1.66; 0.110 | 1.83; 0.101 | 1.51; 0.124 |
| lo_q_p, parallel R (kohm); C (pF) | 1.64; 0.117 | 1.80; 0.108 | 1.49; 0.131 |
| lo_q_n, parallel R (kohm); C (pF) | 1.64; 0.113 | 1.80; 0.104 | 1.49; 0.127 |
| power into lo_i_p (dBm) | -15.96 | -16.35 | -15.56 |
| power into lo_i_n (dBm) | -15.94 | -16.33 | -15.54 |
| power into lo_q_p (dBm) | -15.89 | -16.27 | -15.50 |
| power into lo_q_n (dBm) | -15.89 | -16.27 | -15.50 |
| available from each 50 ohm source (dBm) | -6.48 | -6.48 | -6.48 |

The impedance is that of the fundamental at the benches' drive level.
Each LO pin is a coupling capacitor into the gate bias resistors and the switch gates, far above 50 ohm, so the source is nearly unloaded and sets the drive by its open-circuit voltage.
A pin of culvert_mixer takes about 12 dB less than the source's available power, and a pin of the quadrature mode, whose gate has two bias resistors in parallel and a larger coupling capacitor, about 9.5 dB less.
The source resistance read back as 50.0 ohm at every corner.

## IF port

| figure | tt | ss_cold | ff_hot | mode |
|---|---|---|---|---|
| output impedance, differential, series R + jX (kohm) | 15.79 - j1.54 | 17.62 - j2.14 | 13.86 - j1.05 | culvert_mixer |
| output impedance, parallel R (kohm) | 15.93 | 17.88 | 13.94 | culvert_mixer |
| output impedance, parallel C (pF) | 0.972 | 1.083 | 0.866 | culvert_mixer |
| conversion gain at 1 MHz IF (dB) | 13.56 | 13.36 | 13.55 | culvert_mixer |
| IF bandwidth (MHz), at least 3 (the project's own row) | 8.91 | 7.36 | 11.01 | culvert_mixer |
| I output impedance, differential, series R + jX (kohm) | 30.93 - j3.06 | 34.54 - j4.28 | 26.96 - j2.06 | culvert_mixer_iq |
| I output impedance, parallel R (kohm) | 31.23 | 35.07 | 27.12 | culvert_mixer_iq |
| I output impedance, parallel C (pF) | 0.504 | 0.562 | 0.450 | culvert_mixer_iq |
| I conversion gain at 1 MHz IF (dB) | 15.74 | 15.59 | 15.65 | culvert_mixer_iq |
| I IF bandwidth (MHz), at least 3 (the project's own row) | 7.63 | 6.46 | 9.26 | culvert_mixer_iq |
| Q output impedance, differential, series R + jX (kohm) | 30.93 - j3.06 | 34.55 - j4.28 | 26.96 - j2.06 | culvert_mixer_iq |
| Q output impedance, parallel R (kohm) | 31.23 | 35.07 | 27.12 | culvert_mixer_iq |
| Q output impedance, parallel C (pF) | 0.504 | 0.562 | 0.449 | culvert_mixer_iq |
| Q conversion gain at 1 MHz IF (dB) | 15.73 | 15.59 | 15.64 | culvert_mixer_iq |
| Q IF bandwidth (MHz), at least 3 (the project's own row) | 7.66 | 6.48 | 9.29 | culvert_mixer_iq |

Every bandwidth row was met.
The differential output impedance is the two load resistors in series, shunted by the IF filter capacitors and the switch drains, so it follows the res_high_po corner.
The quadrature mode's loads are twice as large and its filter capacitors half as large, so the IF amplifier's fixed 0.5 pF a side weighs more and its bandwidth is about 15 % lower.

Conversion gain from the pad to the differential IF (dB) against the IF:

| IF (MHz) | culvert_mixer, tt | ss_cold | ff_hot | I, tt | ss_cold | ff_hot | Q, tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 13.56 | 13.36 | 13.55 | 15.74 | 15.59 | 15.65 | 15.73 | 15.59 | 15.64 |
| 2 | 13.40 | 13.13 | 13.44 | 15.49 | 15.26 | 15.48 | 15.49 | 15.25 | 15.47 |
| 4 | 12.81 | 12.29 | 13.04 | 14.69 | 14.20 | 14.90 | 14.69 | 14.21 | 14.90 |
| 6 | 11.97 | 11.18 | 12.44 | 13.66 | 12.91 | 14.12 | 13.66 | 12.92 | 14.12 |
| 7 | 11.50 | 10.59 | 12.09 | 13.10 | 12.25 | 13.68 | 13.11 | 12.25 | 13.69 |
| 8 | 11.02 | 9.99 | 11.73 | 12.54 | 11.59 | 13.23 | 12.55 | 11.59 | 13.24 |
| 9 | 10.52 | 9.40 | 11.34 | 11.99 | 10.95 | 12.78 | 11.99 | 10.96 | 12.78 |
| 10 | 10.03 | 8.82 | 10.95 | 11.44 | 10.34 | 12.32 | 11.45 | 10.34 | 12.32 |
| 11 | 9.55 | 8.26 | 10.55 | 10.91 | 9.75 | 11.86 | 10.92 | 9.75 | 11.87 |
| 12 | 9.07 | 7.72 | 10.15 | 10.40 | 9.18 | 11.42 | 10.40 | 9.18 | 11.42 |
| 14 | 8.15 | 6.70 | 9.38 | 9.43 | 8.12 | 10.55 | 9.43 | 8.13 | 10.55 |
| 16 | 7.29 | 5.76 | 8.62 | 8.52 | 7.16 | 9.73 | 8.52 | 7.16 | 9.74 |
| 20 | 5.73 | 4.10 | 7.21 | 6.91 | 5.47 | 8.24 | 6.91 | 5.46 | 8.24 |
| 30 | 2.62 | 0.86 | 4.29 | 3.74 | 2.20 | 5.21 | 3.74 | 2.20 | 5.21 |
| 40 | 0.28 | -1.54 | 2.02 | 1.37 | -0.21 | 2.91 | 1.37 | -0.21 | 2.90 |

## LO feedthrough

| figure (mV peak) | tt | ss_cold | ff_hot | mode |
|---|---|---|---|---|
| 402.5 MHz at if_p | 14.26 | 11.00 | 20.20 | culvert_mixer |
| 402.5 MHz at if_n | 14.31 | 11.04 | 20.24 | culvert_mixer |
| 402.5 MHz across if_p and if_n | 28.56 | 22.04 | 40.44 | culvert_mixer |
| 805 MHz at if_p | 2.57 | 2.43 | 2.64 | culvert_mixer |
| 805 MHz at if_n | 2.58 | 2.44 | 2.66 | culvert_mixer |
| 805 MHz across if_p and if_n | 0.010 | 0.006 | 0.014 | culvert_mixer |
| 402.5 MHz at if_i_p | 15.39 | 11.70 | 21.96 | culvert_mixer_iq |
| 402.5 MHz at if_i_n | 15.30 | 11.61 | 21.87 | culvert_mixer_iq |
| 402.5 MHz across if_i_p and if_i_n | 30.69 | 23.30 | 43.83 | culvert_mixer_iq |
| 805 MHz at if_i_p | 5.42 | 4.24 | 7.32 | culvert_mixer_iq |
| 805 MHz at if_i_n | 5.37 | 4.21 | 7.26 | culvert_mixer_iq |
| 805 MHz across if_i_p and if_i_n | 0.049 | 0.035 | 0.065 | culvert_mixer_iq |
| 402.5 MHz at if_q_p | 15.28 | 11.60 | 21.84 | culvert_mixer_iq |
| 402.5 MHz at if_q_n | 15.26 | 11.58 | 21.82 | culvert_mixer_iq |
| 402.5 MHz across if_q_p and if_q_n | 30.54 | 23.18 | 43.65 | culvert_mixer_iq |
| 805 MHz at if_q_p | 5.37 | 4.20 | 7.28 | culvert_mixer_iq |
| 805 MHz at if_q_n | 5.39 | 4.22 | 7.28 | culvert_mixer_iq |
| 805 MHz across if_q_p and if_q_n | 0.044 | 0.036 | 0.055 | culvert_mixer_iq |

The switching pair steers the whole tail current from one load to the other every LO period, so the LO fundamental appears in antiphase at the two pins and adds across the pair, where the IF filter capacitors and the IF amplifier's input capacitance are all that reduce it.
It grows with the tail current, from ss_cold to ff_hot.
The second harmonic comes from the tail node, which moves at twice the LO, and is common to both pins, so it cancels across the pair to within 0.07 mV.

The bias reference current read 10.22, 8.05 and 14.20 uA at tt, ss_cold and ff_hot against 10.00, 8.16 and 13.47 uA nominal, in every bench.
