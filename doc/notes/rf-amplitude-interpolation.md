# Conversion gain read 0.05 dB high

The conversion bench takes the rf and if amplitudes by a discrete Fourier sum over a window of whole periods, after `linearize`.
On a stand-in mixer of exactly 12.00 dB it read 12.06 dB.
Linear interpolation onto a 0.1 ns grid lowers a 403.5 MHz sine by about 0.5 %, while the 1 MHz if is unaffected.

The transient now runs with a 0.05 ns maximum step and the same grid, and the stand-in reads within 0.05 dB.
The mux loading bench takes a difference of two gains and uses the same grid.
