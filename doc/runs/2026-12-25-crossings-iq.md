# Crossing runs of the quadrature mode, 2026-12-25

Command: `make crossings-iq` in a clean clone of commit cb5cc8b, which runs `signoff sim benches/crossings_iq.toml conversion_iq --corner NAME` at the four crossings of the plan and at tt at 0 C and 85 C (4 min 35 s, with CI on the same machine).
culvert_bias and culvert_test_mux came from their extractions, the quadrature core's leaves from their schematics with the core's estimated wire loads. These runs are outside CI.

## Printed figures

    conversion_iq ss_hot_low_res: x_dc_v=0.43712, if_i_dc_v=1.0026, if_q_dc_v=1.0026, iref_ua=13.881, iref_nominal_ua=13.68, x_mean_v=0.59452, if_i_mean_v=0.99315, if_q_mean_v=0.99315, if_i_amplitude_mv=16.406, if_q_amplitude_mv=16.406, rf_amplitude_mv=2.7675, cg_i_db=15.458, cg_q_db=15.458, power_mw=0.38767
    conversion_iq ff_hot_low_vdd: x_dc_v=0.43979, if_i_dc_v=1.0178, if_q_dc_v=1.0178, iref_ua=13.671, iref_nominal_ua=13.475, x_mean_v=0.5981, if_i_mean_v=1.008, if_q_mean_v=1.008, if_i_amplitude_mv=16.221, if_q_amplitude_mv=16.221, rf_amplitude_mv=2.767, cg_i_db=15.361, cg_q_db=15.361, power_mw=0.37581
    conversion_iq ss_low_passives: x_dc_v=0.3467, if_i_dc_v=1.1387, if_q_dc_v=1.1387, iref_ua=11.04, iref_nominal_ua=10.755, x_mean_v=0.51521, if_i_mean_v=1.1288, if_q_mean_v=1.1288, if_i_amplitude_mv=16.732, if_q_amplitude_mv=16.732, rf_amplitude_mv=2.7655, cg_i_db=15.635, cg_q_db=15.635, power_mw=0.31615
    conversion_iq ff_high_passives: x_dc_v=0.45679, if_i_dc_v=1.3655, if_q_dc_v=1.3655, iref_ua=10.359, iref_nominal_ua=10.215, x_mean_v=0.62221, if_i_mean_v=1.3556, if_q_mean_v=1.3556, if_i_amplitude_mv=15.283, if_q_amplitude_mv=15.283, rf_amplitude_mv=2.5663, cg_i_db=15.498, cg_q_db=15.498, power_mw=0.35209
    conversion_iq tt_cold: x_dc_v=0.3553, if_i_dc_v=1.317, if_q_dc_v=1.317, iref_ua=9.4697, iref_nominal_ua=9.1793, x_mean_v=0.52884, if_i_mean_v=1.3068, if_q_mean_v=1.3068, if_i_amplitude_mv=16.786, if_q_amplitude_mv=16.786, rf_amplitude_mv=2.7514, cg_i_db=15.708, cg_q_db=15.708, power_mw=0.30033
    conversion_iq tt_hot: x_dc_v=0.44623, if_i_dc_v=1.183, if_q_dc_v=1.183, iref_ua=11.822, iref_nominal_ua=11.673, x_mean_v=0.60862, if_i_mean_v=1.1733, if_q_mean_v=1.1733, if_i_amplitude_mv=16.552, if_q_amplitude_mv=16.552, rf_amplitude_mv=2.7563, cg_i_db=15.57, cg_q_db=15.57, power_mw=0.36621

## By crossing

| crossing | gain, I (dB) | gain, Q (dB) | power (mW) | if_i_p, LO idle (V) | x, LO idle (V) |
|---|---|---|---|---|---|
| ss, 1.62 V, 85 C, low resistors and capacitors | 15.46 | 15.46 | 0.388 | 1.003 | 0.437 |
| ff, 1.62 V, 85 C, low resistors and capacitors | 15.36 | 15.36 | 0.376 | 1.018 | 0.440 |
| ss, 1.62 V, 0 C, low resistors and capacitors | 15.63 | 15.63 | 0.316 | 1.139 | 0.347 |
| ff, 1.98 V, 85 C, high resistors and capacitors | 15.50 | 15.50 | 0.352 | 1.365 | 0.457 |
| tt, 1.8 V, 0 C | 15.71 | 15.71 | 0.300 | 1.317 | 0.355 |
| tt, 1.8 V, 85 C | 15.57 | 15.57 | 0.366 | 1.183 | 0.446 |

Every crossing keeps each branch over 10 dB (15.36 dB at worst) and the power under 0.5 mW (0.388 mW at worst).
The IF nodes sit lowest at ss, 1.62 V, 85 C with low resistors (1.003 V), 53 mV over the 0.95 V that the switches need, and x with the LO idle sits at 0.35 to 0.46 V, higher than in culvert_mixer because each switch carries half the current.
