# Crossing runs of 2026-12-25 with every analog block drawn

Command: `make crossings` in a clean clone of commit c62f933, which runs `signoff sim benches/crossings.toml BENCH --corner NAME` for the conversion bench at each crossing and at tt at 0 C and 85 C, the startup and test_mux benches at each crossing, and the offset bench with 30 fixed-seed samples at ss_cold.
culvert_core, culvert_bias and culvert_test_mux were simulated from their Magic extractions.
It took 13 min 33 s of wall time, with the two-tone runs on the same machine. These runs are outside CI.

## Printed figures

    conversion ss_hot_low_res: x_dc_v=0.37016, if_dc_v=1.0096, iref_ua=13.881, iref_nominal_ua=13.68, x_mean_v=0.4879, if_mean_v=1.0017, if_amplitude_mv=12.976, rf_amplitude_mv=2.7841, cg_db=13.369, power_mw=0.38409
    conversion ff_hot_low_vdd: x_dc_v=0.37509, if_dc_v=1.0192, iref_ua=13.671, iref_nominal_ua=13.475, x_mean_v=0.49401, if_mean_v=1.0111, if_amplitude_mv=12.976, rf_amplitude_mv=2.7845, cg_db=13.368, power_mw=0.37471
    conversion ss_low_passives: x_dc_v=0.29299, if_dc_v=1.1446, iref_ua=11.04, iref_nominal_ua=10.755, x_mean_v=0.41863, if_mean_v=1.1363, if_amplitude_mv=12.894, rf_amplitude_mv=2.7807, cg_db=13.325, power_mw=0.31276
    conversion ff_high_passives: x_dc_v=0.39303, if_dc_v=1.3669, iref_ua=10.359, iref_nominal_ua=10.215, x_mean_v=0.51901, if_mean_v=1.3589, if_amplitude_mv=11.668, rf_amplitude_mv=2.4148, cg_db=13.682, power_mw=0.35115
    conversion tt_cold: x_dc_v=0.30355, if_dc_v=1.3202, iref_ua=9.4697, iref_nominal_ua=9.1793, x_mean_v=0.43377, if_mean_v=1.3119, if_amplitude_mv=12.653, rf_amplitude_mv=2.6629, cg_db=13.537, power_mw=0.29832
    conversion tt_hot: x_dc_v=0.38117, if_dc_v=1.1873, iref_ua=11.822, iref_nominal_ua=11.673, x_mean_v=0.50391, if_mean_v=1.1793, if_amplitude_mv=12.763, rf_amplitude_mv=2.6689, cg_db=13.592, power_mw=0.36402
    startup ss_hot_low_res: iref_ua=13.881, iref_fast_ua=13.881, iref_slow_ua=13.881, iref_nominal_ua=13.68, t90_fast=9e-07, t90_slow=9e-05, tset_fast=1.3385e-06, tset_slow=9.3615e-05, e_full_max=1.9595e-11, settle_us=0..3.6152
    test_mux ss_hot_low_res: node_v=0.37016..1.0096, end_offset_v=-2.5596e-06..1.1189e-06, peak_distance=0.37038..1.2498, t_settled=7.8654e-06..7.8438e-05, x_mean_v=0.48752, pin_mean_v=0.48724, x_ripple_v=0.18578, iref_ua=13.88..13.88, error_mv=-0.279..0.0011189, settle_us=2.5557..10.918
    startup ff_hot_low_vdd: iref_ua=13.671, iref_fast_ua=13.671, iref_slow_ua=13.671, iref_nominal_ua=13.475, t90_fast=9e-07, t90_slow=9e-05, tset_fast=1.2645e-06, tset_slow=9.2774e-05, e_full_max=2.2618e-11, settle_us=0..2.7741
    test_mux ff_hot_low_vdd: node_v=0.37509..1.0192, end_offset_v=-4.9845e-07..7.7251e-07, peak_distance=0.37531..1.2447, t_settled=8.0221e-06..7.765e-05, x_mean_v=0.49357, pin_mean_v=0.49347, x_ripple_v=0.18979, iref_ua=13.67..13.671, error_mv=-0.1014..0.00077251, settle_us=1.7383..10.172
    startup ss_low_passives: iref_ua=11.04, iref_fast_ua=11.04, iref_slow_ua=11.04, iref_nominal_ua=10.755, t90_fast=9e-07, t90_slow=9e-05, tset_fast=1.4601e-06, tset_slow=9.4976e-05, e_full_max=2.1318e-11, settle_us=0..4.976
    test_mux ss_low_passives: node_v=0.29299..1.1446, end_offset_v=-5.4691e-07..3.9164e-07, peak_distance=0.29319..1.327, t_settled=7.0271e-06..7.9742e-05, x_mean_v=0.41822, pin_mean_v=0.41807, x_ripple_v=0.19116, iref_ua=11.04..11.04, error_mv=-0.1488..0.00039164, settle_us=2.7596..10.237
    startup ff_high_passives: iref_ua=10.359, iref_fast_ua=10.359, iref_slow_ua=10.359, iref_nominal_ua=10.215, t90_fast=9e-07, t90_slow=9e-05, tset_fast=1.0883e-06, tset_slow=8.9407e-05, e_full_max=2.5412e-11, settle_us=0..0.18834
    test_mux ff_high_passives: node_v=0.39303..1.3669, end_offset_v=-2.1136e-06..1.3434e-05, peak_distance=0.39333..1.5867, t_settled=1.0031e-05..7.8185e-05, x_mean_v=0.51857, pin_mean_v=0.51856, x_ripple_v=0.19248, iref_ua=10.36, error_mv=-0.0105..0.013434, settle_us=1.4285..12.382
    offset ss_cold mismatch: iref_ua=7.8429..8.3877(sigma 0.124), iref_nominal_ua=8.0791..8.2746(sigma 0.0521), offset_mv=-10.197..16.299(sigma 5.04)
    row if_offset_ss_cold, met: 15.75436 mV (at least -40, at most 40) at ss_cold, 3sigma of 30 samples; 2 values from -14.485 to 15.754

## By crossing

| crossing | conversion gain (dB) | power (mW) | if_p, LO idle (V) | x, LO idle (V) | start-up, worst (us) | test pin error, worst (mV) | test pin settling, worst (us) |
|---|---|---|---|---|---|---|---|
| ss, 1.62 V, 85 C, low resistors and capacitors | 13.37 | 0.384 | 1.010 | 0.370 | 3.62 | -0.279 | 10.9 |
| ff, 1.62 V, 85 C, low resistors and capacitors | 13.37 | 0.375 | 1.019 | 0.375 | 2.77 | -0.101 | 10.2 |
| ss, 1.62 V, 0 C, low resistors and capacitors | 13.32 | 0.313 | 1.145 | 0.293 | 4.98 | -0.149 | 10.2 |
| ff, 1.98 V, 85 C, high resistors and capacitors | 13.68 | 0.351 | 1.367 | 0.393 | 0.19 | 0.013 | 12.4 |
| tt, 1.8 V, 0 C | 13.54 | 0.298 | 1.320 | 0.304 | not run | not run | not run |
| tt, 1.8 V, 85 C | 13.59 | 0.364 | 1.187 | 0.381 | not run | not run | not run |

Every crossing meets every row that its benches judge, the project's rows of 13 dB and 0.5 mW included (13.32 dB and 0.384 mW at worst).
The lowest IF node, 1.010 V at ss, 1.62 V, 85 C with low resistors, keeps 60 mV over the 0.95 V that the switches need.
The offset at ss_cold over 30 samples read -14.49 to 15.75 mV as mean and 3 sigma.
