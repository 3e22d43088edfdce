# Noise estimate with the tail node solved over the LO period

The noise bench forms the SSB noise figure estimate from gm1(t) and gm2(t) of the switches over one LO period, the tail capacitance Cp from the AC probe and the `.noise` densities, by the method of "Periodic Time-Varying Noise in Current-Commutating CMOS Mixers" (Guo and Wen, 2011), Section 2 and Appendix A.
`lptv.periodic()` solves the tail node x as a linear periodic circuit by harmonic balance.
The tail voltage is a sum of harmonics V_k at f_IF + k f_LO, and KCL at x reads (Gm + j Omega Cp) V = U, where Gm is the conversion matrix (Toeplitz matrix of Fourier coefficients) of gm1 + gm2 and Omega holds the angular frequency of each harmonic.
The differential output current is u1 - (gm1 - gm2) v, with u1 the part of the injected current that enters through switch 1 itself.
The harmonic transfer functions P_n, G_n and G_eff,n at the IF, and c, alpha, beta and beta_eff from them, replace the frozen ones in `lptv.estimate()`.

| setting | value |
|---|---|
| harmonics of the tail solution (`lptv.HARMONICS`) | -40 to 40 |
| noise sum (`ORDERS` in the bench) | n from -25 to 25 |
| samples of gm1 and gm2 a period | 200 |
| truncation check in the bench | solved again at -80 to 80, error if c or beta_eff moves by 0.1 % or more |

## What the frozen form left out

The paper's transfer functions take the tail admittance at each instant as gm1(t) + gm2(t) + j w Cp, with w the frequency of the input.
A current entering the tail at w leaves it at w + k w_LO for every k, because the switches' conductance is modulated, and Cp carries j (w + k w_LO) Cp V_k at each of those harmonics.
The frozen form counts Cp at the input frequency only.
For the signal (n = -1) the error depends on the waveform, and on the bench's waveforms c read high (above 2/pi at tt and ss_cold).
For gate noise and flicker at the IF (n = 0) the frozen form sees no Cp at all, although the tail voltage that such a source drives lies at the LO harmonics, where Cp conducts.

In the periodic solution Cp takes a share of the tail current at the LO harmonics during each crossover, when gm1 + gm2 is lowest.
That current never reaches the IF, so c falls.
A switch's own noise and its gate noise, which an ideal current-source tail would return to the same output, now partly escape through Cp, so beta_eff and G_0 rise.
At Cp = 0 both forms give the same transfer functions to 1e-9, which the tests check.

## Results

Each figure is an estimate from `.noise` and the LPTV method, on the extracted core with culvert_bias and culvert_test_mux on their schematics.
"Frozen" is the bench as it stood at commit 3f2d673, and "periodic" is the bench with `lptv.periodic()`, both run here on the same netlists.

| figure | tt frozen | tt periodic | ss_cold frozen | ss_cold periodic | ff_hot frozen | ff_hot periodic |
|---|---|---|---|---|---|---|
| nf_ssb_db (dB) | 12.57 | 13.04 | 12.97 | 13.62 | 13.10 | 13.43 |
| c_gain | 0.6412 | 0.6125 | 0.6532 | 0.6045 | 0.6290 | 0.6143 |
| alpha | 0.8757 | 0.8041 | 0.8956 | 0.7730 | 0.8454 | 0.8102 |
| beta_eff | 0.04176 | 0.05782 | 0.03220 | 0.05156 | 0.06059 | 0.07331 |
| share, transconductor (%) | 74.72 | 67.48 | 77.30 | 67.10 | 68.62 | 63.86 |
| share, switch white (%) | 13.77 | 18.77 | 11.43 | 18.42 | 18.66 | 21.93 |
| share, switch flicker (%) | 0.065 | 0.122 | 0.034 | 0.103 | 0.154 | 0.207 |
| share, LO port (%) | 2.80 | 5.13 | 1.70 | 4.79 | 4.88 | 6.53 |
| share, loads (%) | 8.64 | 8.50 | 9.53 | 9.59 | 7.69 | 7.47 |
| cp_ff (fF) | 122.4 | 122.4 | 123.5 | 123.5 | 122.8 | 122.8 |
| gm1_max_ms (mS) | 2.694 | 2.694 | 2.526 | 2.526 | 2.841 | 2.841 |

The estimate rose by 0.47, 0.65 and 0.33 dB, and c fell by 0.40, 0.67 and 0.21 dB, at tt, ss_cold and ff_hot.
Every corner still meets the 24 dB row, and tt meets the 18 dB stretch row.
ss_cold moves most because its switches have the lowest gm (gm1_max of 2.53 mS) against the same Cp, so Cp holds the largest share of the tail admittance at the LO harmonics.
ff_hot, with the highest gm, moves least.
The gain formula c Gm Reff kin takes c from this solution, so its excess over the transistors is expected to shrink by the same 0.2 to 0.7 dB.
The model bench judges that agreement.

The figures were made with

```
signoff sim signoff/culvert.toml noise --corner tt
signoff sim signoff/culvert.toml noise --corner ss_cold
signoff sim signoff/culvert.toml noise --corner ff_hot
```

run one after another, first on the frozen bench and then on the periodic one.

## Checks

`tests/test_lptv.py` holds the solver to these cases:

| case | answer |
|---|---|
| square-wave switching, Cp = 0 | c = 2/pi and alpha = 1, as in the frozen hand case |
| smooth and unequal pairs, Cp = 0 | the same P, G, H and G_eff as the frozen form |
| constant gm1 + gm2 with cosine steering, Cp = 300 fF | P_-1, P_1, G_0 and G_-1 in closed form to 1e-9 |
| a time-stepped transient of the node (RK4, 256 steps a period), two pairs, Cp = 300 fF | P_-1, P_1, G_0 and G_eff,-1 within 1e-4; the frozen G_0 misses by more than 10 % |
| gm1 and gm2 swapped | c unchanged, P of opposite sign, G and H exchanged |
| empty, unequal, NaN, negative or infinite Cp, too few harmonics | an error |

A step has harmonics that fall as 1/n, so on square-wave switching the truncated products leave beta_eff near 1/harmonics instead of zero.
The bench's waveforms are smooth, and its truncation check guards against a corner where that stops being true.

The numpy build here (OpenBLAS) threads a solve of 100 rows or more.
On the shared machine a 101-row solve took about 1 s with the thread pool and 0.2 ms on one thread, so the harmonic count stays at 40 (81 rows) and the bench runs with one BLAS thread.
