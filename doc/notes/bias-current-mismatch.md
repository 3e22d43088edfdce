# Bias reference current spread with mismatch

With the first sizes, the offset bench's 30 fixed-seed samples at tt gave the bias reference current a sigma of 7.9 % (8.4 to 11.9 uA), and a deck of the bias block alone with the same 30 seeds gave 8.2 %.
Mismatch-on conversion runs at tt ranged from 12.76 to 13.85 dB and from 0.287 to 0.358 mW, so bias mismatch reached gain and power directly.
In weak and moderate inversion the loop sets I R near n kT/q ln K, so a threshold step dVt between MREF and MK moves the current by dVt/(n kT/q ln K), about 2 % per millivolt.
A mirror error between MP1 and MP2 enters the same way, divided by ln K.
Sweeping the two pairs separately showed that both mattered, with the pfet mirror slightly ahead.

MREF and MK went from 6/0.5 and 24/0.5 um to 24/2 and 96/2 um, which keeps the W/L and so the current density of M3.
Every pfet of the mirror and its replica branches went from L = 1 um to L = 4 um at four times the width.
Larger devices at the same current put nb1 lower, and the start-up detector MSD at its old 1/0.5 um no longer pulled st low, so MSU fed nb1 in normal operation (up to 4 uA in some samples).
MSD is now 4/2 um, a sixth of MREF's density as before.
RB went from 23.5 um to 22 um (5.35 kohm at tt) to bring the current back to 10 uA, and the bench copy of RB in `bench_iref_nominal` follows it.

The deck of the bias block alone, 30 samples at tt, now gives a sigma of 2.1 %. That deck was a working run and is not kept in the project.
The offset bench at tt (30 samples, `signoff sim signoff/culvert.toml offset --corner tt`) reads 9.63 to 10.53 uA with a sigma of 2.0 %, and the conversion bench at ss_cold with 30 samples reads a current sigma of 2.3 % and a gain from 13.23 to 13.82 dB.
The last figure is the project's row `conversion_gain_mismatch` (every sample at least 10 dB at ss_cold).
