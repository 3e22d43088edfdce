# Reference current window too narrow for a fixed nominal

Every bench prints no figure when the bias reference current is more than 30 % from nominal.
With a fixed nominal of 10 uA, ff_hot (13.7 uA) fell outside the window although the loop worked as designed.

A constant-gm loop in moderate inversion sets its current near n kT/q divided by RB, so the current follows temperature and the resistor corner by design.
The benches now take the nominal from that law, I = 10 uA (T / 300.15 K) (5690 ohm / RB), with RB read from a bench-side copy of the bias resistor (`bench_iref_nominal`).
The conversion bench read 10.0, 7.94 and 13.7 uA against nominals of 10.0, 8.16 and 13.4 uA at tt, ss_cold and ff_hot.
