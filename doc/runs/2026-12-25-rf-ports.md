# RF input and compression runs of 2026-12-25 (run F)

The RF port of both modes was characterised at the three sign-off corners, with the LO running and test mode off, on the working tree on top of commit 364efe7 (the four decks and two configurations below were not yet committed).
culvert_core or culvert_core_iq, culvert_bias and culvert_test_mux came from their Magic extractions (capacitance only) in every run.
These runs are outside CI.

The `rf_input` benches drive a tone of 1 mV peak from the 50 ohm source through the bench's 73 nH coil (Q = 10 at the tone) and 0.25 pF pad capacitance, one tone at a time at 402, 403.5 and 405 MHz.
Each transient runs 3 us, and the phasors of the pin voltage, the pin current (through a 0 V source between the pad node and the pin) and the source's current are taken by Fourier sums over the last 2 us, which hold whole periods of the tone, the LO and their products.
The pin impedance (zin) excludes the 0.25 pF, which is counted as the pad's, and the pad impedance (zpad) includes it.
S11 is referred to 50 ohm at the source side of the coil, from the reflected wave 2 v - emf at that node over the incident emf.
The supply current and power are the means over the same window.

The `compression` benches step the available power of the source at 403.5 MHz through -40, -30, -26, -23, -20 and -17 dBm, stopping at the first level compressed by 1 dB or more.
The conversion gain is the differential IF at 1 MHz over the source's emf.
The small-signal gain is the straight line through the first two levels extrapolated to zero power in mW, and P1dB is where the line between the two bracketing levels crosses 1 dB below it.
Every deck prints no figure when the bias reference current is missing or more than 30 % from nominal.

## Commands

`make rf-ports` runs the twelve commands below in turn, each with its own output folder under build/rf_ports/.
For this record each was run alone with an output folder of its own under /tmp, at most two at once on the shared machine.

| command | wall time |
|---|---|
| `signoff sim benches/rf_ports.toml rf_input --corner tt` | 1 min 34 s |
| `signoff sim benches/rf_ports.toml rf_input --corner ss_cold` | 1 min 37 s |
| `signoff sim benches/rf_ports.toml rf_input --corner ff_hot` | 1 min 57 s |
| `signoff sim benches/rf_ports.toml compression --corner tt` | 2 min 41 s |
| `signoff sim benches/rf_ports.toml compression --corner ss_cold` | 3 min 2 s |
| `signoff sim benches/rf_ports.toml compression --corner ff_hot` | 3 min 42 s |
| `signoff sim benches/rf_ports_iq.toml rf_input_iq --corner tt` | 2 min 29 s |
| `signoff sim benches/rf_ports_iq.toml rf_input_iq --corner ss_cold` | 2 min 54 s |
| `signoff sim benches/rf_ports_iq.toml rf_input_iq --corner ff_hot` | 2 min 41 s |
| `signoff sim benches/rf_ports_iq.toml compression_iq --corner tt` | 5 min 31 s |
| `signoff sim benches/rf_ports_iq.toml compression_iq --corner ss_cold` | 5 min 32 s |
| `signoff sim benches/rf_ports_iq.toml compression_iq --corner ff_hot` | 5 min 24 s |

The twelve took 39 min 4 s of run time together.
The only row, the supply current at most 500 uA at tt (the project's own, the specification's 0.9 mW at 1.8 V), was met in both modes.

## culvert_mixer

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| supply current (uA) | 177.26 | 141.74 | 241.71 |
| supply power (mW) | 0.319 | 0.230 | 0.479 |
| zin at 402 MHz (ohm) | 2.55 - j214.60 | 2.08 - j193.90 | 3.24 - j238.78 |
| zin at 403.5 MHz (ohm) | 2.55 - j213.81 | 2.08 - j193.18 | 3.24 - j237.90 |
| zin at 405 MHz (ohm) | 2.55 - j213.03 | 2.07 - j192.48 | 3.24 - j237.03 |
| zpad at 402 MHz (ohm) | 1.98 - j188.96 | 1.65 - j172.72 | 2.45 - j207.47 |
| zpad at 403.5 MHz (ohm) | 1.98 - j188.27 | 1.65 - j172.09 | 2.45 - j206.70 |
| zpad at 405 MHz (ohm) | 1.97 - j187.58 | 1.64 - j171.46 | 2.44 - j205.94 |
| S11 at 402 MHz (dB) | -7.46 | -6.88 | -6.08 |
| S11 at 403.5 MHz (dB) | -7.53 | -6.80 | -6.26 |
| S11 at 405 MHz (dB) | -7.58 | -6.70 | -6.43 |
| conversion gain, RF pad to IF, at -40 dBm (dB) | 13.55 | 13.36 | 13.55 |
| conversion gain, source emf to IF, at -40 dBm (dB) | 22.08 | 21.00 | 22.46 |
| input P1dB, available power (dBm) | -20.43 | -20.59 | -18.77 |

Ratio of the gain to the small-signal gain at each level:

| level (dBm) | tt | ss_cold | ff_hot |
|---|---|---|---|
| -30 | 0.9851 | 0.9824 | 0.9911 |
| -26 | 0.9630 | 0.9583 | 0.9774 |
| -23 | 0.9305 | 0.9254 | 0.9543 |
| -20 | 0.8821 | 0.8795 | 0.9121 |
| -17 | not run | not run | 0.8485 |

## culvert_mixer_iq

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| supply current (uA) | 178.54 | 142.80 | 243.34 |
| supply power (mW) | 0.321 | 0.231 | 0.482 |
| zin at 402 MHz (ohm) | 2.59 - j214.95 | 2.06 - j194.25 | 3.32 - j239.12 |
| zin at 403.5 MHz (ohm) | 2.60 - j214.17 | 2.07 - j193.55 | 3.34 - j238.25 |
| zin at 405 MHz (ohm) | 2.60 - j213.40 | 2.06 - j192.85 | 3.34 - j237.40 |
| zpad at 402 MHz (ohm) | 2.00 - j189.23 | 1.63 - j173.00 | 2.51 - j207.72 |
| zpad at 403.5 MHz (ohm) | 2.01 - j188.54 | 1.64 - j172.38 | 2.52 - j206.96 |
| zpad at 405 MHz (ohm) | 2.01 - j187.87 | 1.64 - j171.75 | 2.52 - j206.22 |
| S11 at 402 MHz (dB) | -7.46 | -6.90 | -6.07 |
| S11 at 403.5 MHz (dB) | -7.53 | -6.82 | -6.25 |
| S11 at 405 MHz (dB) | -7.59 | -6.73 | -6.43 |
| conversion gain, RF pad to IF, I and Q, at -40 dBm (dB) | 15.73, 15.72 | 15.58, 15.58 | 15.65, 15.64 |
| conversion gain, source emf to IF, I and Q, at -40 dBm (dB) | 24.26, 24.26 | 23.25, 23.24 | 24.55, 24.54 |
| input P1dB, I and Q, available power (dBm) | -19.80, -19.79 | -19.86, -19.85 | -19.34, -19.33 |

Ratio of the I gain to its small-signal gain at each level (Q is within 0.0015):

| level (dBm) | tt | ss_cold | ff_hot |
|---|---|---|---|
| -30 | 0.9883 | 0.9880 | 0.9910 |
| -26 | 0.9713 | 0.9706 | 0.9774 |
| -23 | 0.9448 | 0.9440 | 0.9555 |
| -20 | 0.8967 | 0.8951 | 0.9106 |
| -17 | 0.7822 | 0.7764 | 0.7926 |

## Reading the figures

The pin looks like 1.84 pF (tt) in parallel with about 18 kohm, and the capacitance follows the MIM corner (2.04 pF at ss_cold with high capacitors, 1.66 pF at ff_hot with low ones).
The quadrature mode's pin differs from the single mixer's by under 0.5 ohm of reactance, because the two modes share the transconductor and differ only beyond x.
The coil and the pad network are a series resonance that gives voltage gain (2.7 from the emf to the pad at tt), not a 50 ohm match.
At resonance the source sees the coil's 18.5 ohm of loss and about 2 ohm from the pin, so S11 is near -7.5 dB at tt.
At ff_hot the smaller MIM capacitance leaves about 22 ohm of net capacitive reactance at 403.5 MHz, and S11 rises to -6.3 dB.

The quadrature mode holds its gain a little longer and then compresses more abruptly between -20 and -17 dBm.
A parabola through the last three levels puts P1dB from 0.16 dB below to 0.09 dB above the straight-line figures printed here, so the figures hold to about 0.2 dB.
P1dB lies 6.9 dB (ss_cold) and 8.4 dB (ff_hot) below the two-tone IIP3 of the transistors on commit c62f933, against 9.6 dB for a pure cubic.

The supply power agrees to 0.001 mW with the conversion benches' figures in the sign-off runs on commits a6287a4 (culvert_mixer) and c42a8fe (culvert_mixer_iq).
ngspice's trapezoidal integration at the benches' 0.05 ns step reads a capacitor's reactance about 0.13 % small and an inductor's about 0.13 % large at 403 MHz (seen on a stand-in of a known series RC).
The reactances of zin and zpad are therefore about 0.13 % small, and S11 is off by 0.01 dB at tt and 0.06 dB at ff_hot, where the network is furthest from resonance.
