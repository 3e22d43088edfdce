# Crossing runs of 2026-12-24, second set

Commands: `make crossings` in a clean clone of commit bdd6371, which runs `signoff sim benches/crossings.toml BENCH --corner NAME` for the conversion bench at each crossing and at tt at 0 C and 85 C, the startup and test_mux benches at each crossing, and the offset bench with 30 fixed-seed samples at ss_cold.
The startup bench at ff_high_passives was run again on commit 6adc9b0, after its negative settling time was clamped at 0 (see the design note on the start-up bench).
Every figure comes from the schematic netlists, with the bias block resized for its current mismatch.
These runs are outside CI.

## Conversion bench

    conversion ss_hot_low_res: x_dc_v=0.3621, if_dc_v=1.036, iref_ua=13.671, iref_nominal_ua=13.656, x_mean_v=0.48081, if_mean_v=1.0277, if_amplitude_mv=13.083, rf_amplitude_mv=2.7743, cg_db=13.471, power_mw=0.40451
    conversion ff_hot_low_vdd: x_dc_v=0.36236, if_dc_v=1.041, iref_ua=13.411, iref_nominal_ua=13.445, x_mean_v=0.48217, if_mean_v=1.0323, if_amplitude_mv=13.053, rf_amplitude_mv=2.7748, cg_db=13.45, power_mw=0.39637
    conversion ss_low_passives: x_dc_v=0.28843, if_dc_v=1.1704, iref_ua=11.048, iref_nominal_ua=10.883, x_mean_v=0.41461, if_mean_v=1.1619, if_amplitude_mv=12.973, rf_amplitude_mv=2.7725, cg_db=13.403, power_mw=0.32838
    conversion ff_high_passives: x_dc_v=0.3761, if_dc_v=1.3956, iref_ua=10.068, iref_nominal_ua=10.081, x_mean_v=0.50214, if_mean_v=1.3869, if_amplitude_mv=12.512, rf_amplitude_mv=2.5603, cg_db=13.78, power_mw=0.3672
    conversion tt_cold: x_dc_v=0.29541, if_dc_v=1.3488, iref_ua=9.3791, iref_nominal_ua=9.2142, x_mean_v=0.42571, if_mean_v=1.3401, if_amplitude_mv=13.186, rf_amplitude_mv=2.7507, cg_db=13.613, power_mw=0.31095
    conversion tt_hot: x_dc_v=0.36788, if_dc_v=1.2167, iref_ua=11.539, iref_nominal_ua=11.561, x_mean_v=0.49113, if_mean_v=1.2081, if_amplitude_mv=13.32, rf_amplitude_mv=2.7559, cg_db=13.685, power_mw=0.38094

## Startup bench

    startup ss_hot_low_res: iref_ua=13.671, iref_fast_ua=13.671, iref_slow_ua=13.671, iref_nominal_ua=13.656, t90_fast=9e-07, t90_slow=9e-05, tset_fast=1.4708e-06, tset_slow=9.3682e-05, e_full_max=1.0176e-11, settle_us=0..3.6818
    startup ff_hot_low_vdd: iref_ua=13.411, iref_fast_ua=13.411, iref_slow_ua=13.411, iref_nominal_ua=13.445, t90_fast=9e-07, t90_slow=9e-05, tset_fast=1.3908e-06, tset_slow=9.2901e-05, e_full_max=3.3195e-11, settle_us=0..2.9009
    startup ss_low_passives: iref_ua=11.048, iref_fast_ua=11.048, iref_slow_ua=11.048, iref_nominal_ua=10.883, t90_fast=9e-07, t90_slow=9e-05, tset_fast=1.5911e-06, tset_slow=9.5076e-05, e_full_max=1.0186e-11, settle_us=0..5.0757
    startup ff_high_passives: iref_ua=10.068, iref_fast_ua=10.068, iref_slow_ua=10.068, iref_nominal_ua=10.081, t90_fast=9e-07, t90_slow=9e-05, tset_fast=1.2215e-06, tset_slow=8.9974e-05, e_full_max=1.44e-11, settle_us=-0.02567..0.32153

    rerun on 6adc9b0:
    startup ff_high_passives: iref_ua=10.068, iref_fast_ua=10.068, iref_slow_ua=10.068, iref_nominal_ua=10.081, t90_fast=9e-07, t90_slow=9e-05, tset_fast=1.2215e-06, tset_slow=8.9974e-05, e_full_max=1.44e-11, settle_us=0..0.32153

## Test mux bench

    test_mux ss_hot_low_res: node_v=0.3621..1.036, end_offset_v=-1.2134e-07..2.7491e-06, peak_distance=0.36225..1.2579, t_settled=7.9031e-06..7.8511e-05, x_mean_v=0.48058, pin_mean_v=0.48028, x_ripple_v=0.19383, iref_ua=13.671, error_mv=-0.2932..0.002749, settle_us=2.6055..10.992
    test_mux ff_hot_low_vdd: node_v=0.36236..1.041, end_offset_v=-4.468e-08..8.3396e-06, peak_distance=0.36251..1.2574, t_settled=8.0414e-06..7.7749e-05, x_mean_v=0.48196, pin_mean_v=0.48185, x_ripple_v=0.19613, iref_ua=13.411..13.411, error_mv=-0.1054..0.0083396, settle_us=1.7948..10.284
    test_mux ss_low_passives: node_v=0.28843..1.1704, end_offset_v=-2.0613e-06..4.5667e-07, peak_distance=0.28858..1.3316, t_settled=7.0814e-06..7.9755e-05, x_mean_v=0.41439, pin_mean_v=0.41422, x_ripple_v=0.2001, iref_ua=11.048, error_mv=-0.168..0.00045667, settle_us=2.7337..10.328
    test_mux ff_high_passives: node_v=0.3761..1.3956, end_offset_v=-7.4189e-06..1.5293e-05, peak_distance=0.37635..1.6036, t_settled=1.0029e-05..7.8406e-05, x_mean_v=0.50191, pin_mean_v=0.5019, x_ripple_v=0.20092, iref_ua=10.068, error_mv=-0.0099..0.015293, settle_us=1.5107..12.538

## Offset at ss_cold, 30 fixed-seed samples

    offset ss_cold mismatch: iref_ua=7.5537..8.365(sigma 0.184), iref_nominal_ua=8.101..8.2166(sigma 0.0339), offset_mv=-8.678..10.14(sigma 4.19)
    row if_offset_ss_cold, met on the schematic: -13.05015 mV (at least -40, at most 40) at ss_cold, 3sigma of 30 samples; 2 values from -13.05 to 12.067
