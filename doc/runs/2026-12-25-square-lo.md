# Quadrature mode driven by 50 % duty square-wave quadrature, 2026-12-25

Command: `make square-lo` in a clean clone of commit cb5cc8b, which runs `signoff sim benches/quadrature_square.toml irr_iq_square --corner tt` (1 min 9 s).
The deck is the conversion_iq bench with the four LO sources replaced by 50 % duty trapezoids of 0.3 V peak open-circuit with 100 ps edges behind 50 ohm each, lo_q_p leading lo_i_p by a quarter period, as a bare divide-by-2 gives them.
It prints the gain of each branch and the supply power, and its post step `benches/irr_post.py` gives g, phi and the IRR from the same transient.
culvert_bias and culvert_test_mux came from their extractions, and the quadrature core's leaves from their schematics with the core's estimated wire loads.

| figure | four sines (run of commit cb5cc8b in doc/runs/2026-12-25-signoff-iq.md, tt) | 50 % duty trapezoids |
|---|---|---|
| conversion gain, I and Q (dB) | 15.68 | 13.75 |
| supply power (mW) | 0.321 | 0.322 |
| c of a branch | 0.417 (noise_iq bench) | about 0.334, scaled from 0.417 by the gain ratio |
| g; phi (degrees); IRR with nominal devices (dB) | 1.000001; 0.000; 124.3 | 0.99999; -0.006; 85.5 |

With 50 % duty the I and Q gates next to each other are high together for a quarter period, so the tail current splits between two switches and each branch loses 1.93 dB of gain.
With nominal devices the IRR stays high, because both branches lose alike; the loss that finding Q2 of the design review expects under mismatch (a larger gain error per mV of threshold offset) was not run here.
