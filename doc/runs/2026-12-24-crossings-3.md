# Crossing runs of 2026-12-24 on the extracted core

Command: `make crossings` in a clean clone of commit 8fcb68f, which runs `signoff sim benches/crossings.toml BENCH --corner NAME` for the conversion bench at each crossing and at tt at 0 C and 85 C, the startup and test_mux benches at each crossing, and the offset bench with 30 fixed-seed samples at ss_cold.
culvert_core was simulated from its Magic extraction, culvert_bias and culvert_test_mux from their schematics.
It took 10 min 35 s of wall time. These runs are outside CI.

## Printed figures

    conversion ss_hot_low_res: x_dc_v=0.36122, if_dc_v=1.0379, iref_ua=13.671, iref_nominal_ua=13.656, x_mean_v=0.47847, if_mean_v=1.03, if_amplitude_mv=12.979, rf_amplitude_mv=2.7865, cg_db=13.364, power_mw=0.40365
    conversion ff_hot_low_vdd: x_dc_v=0.36355, if_dc_v=1.0373, iref_ua=13.411, iref_nominal_ua=13.445, x_mean_v=0.48181, if_mean_v=1.0291, if_amplitude_mv=12.994, rf_amplitude_mv=2.7875, cg_db=13.37, power_mw=0.39796
    conversion ss_low_passives: x_dc_v=0.28752, if_dc_v=1.1724, iref_ua=11.048, iref_nominal_ua=10.883, x_mean_v=0.41222, if_mean_v=1.1643, if_amplitude_mv=12.853, rf_amplitude_mv=2.7844, cg_db=13.286, power_mw=0.32745
    conversion ff_high_passives: x_dc_v=0.37725, if_dc_v=1.392, iref_ua=10.068, iref_nominal_ua=10.081, x_mean_v=0.50194, if_mean_v=1.384, if_amplitude_mv=11.713, rf_amplitude_mv=2.4152, cg_db=13.715, power_mw=0.36863
    conversion tt_cold: x_dc_v=0.29553, if_dc_v=1.3482, iref_ua=9.3791, iref_nominal_ua=9.2142, x_mean_v=0.4244, if_mean_v=1.34, if_amplitude_mv=12.638, rf_amplitude_mv=2.6652, cg_db=13.519, power_mw=0.31123
    conversion tt_hot: x_dc_v=0.36803, if_dc_v=1.2159, iref_ua=11.539, iref_nominal_ua=11.561, x_mean_v=0.48983, if_mean_v=1.208, if_amplitude_mv=12.776, rf_amplitude_mv=2.6701, cg_db=13.597, power_mw=0.38124
    startup ss_hot_low_res: iref_ua=13.671, iref_fast_ua=13.671, iref_slow_ua=13.671, iref_nominal_ua=13.656, t90_fast=9e-07, t90_slow=9e-05, tset_fast=1.4723e-06, tset_slow=9.3682e-05, e_full_max=8.4935e-12, settle_us=0..3.6819
    test_mux ss_hot_low_res: node_v=0.36122..1.0379, end_offset_v=-1.2664e-07..2.8387e-06, peak_distance=0.36137..1.2588, t_settled=7.8978e-06..7.8511e-05, x_mean_v=0.47822, pin_mean_v=0.47794, x_ripple_v=0.19132, iref_ua=13.671, error_mv=-0.2781..0.0028387, settle_us=2.6055..10.985
    startup ff_hot_low_vdd: iref_ua=13.411, iref_fast_ua=13.411, iref_slow_ua=13.411, iref_nominal_ua=13.445, t90_fast=9e-07, t90_slow=9e-05, tset_fast=1.3882e-06, tset_slow=9.2901e-05, e_full_max=1.8985e-11, settle_us=0..2.901
    test_mux ff_hot_low_vdd: node_v=0.36355..1.0373, end_offset_v=-8.764e-06..5.4449e-06, peak_distance=0.3637..1.2562, t_settled=8.046e-06..7.7761e-05, x_mean_v=0.48158, pin_mean_v=0.48148, x_ripple_v=0.19362, iref_ua=13.411..13.411, error_mv=-0.1048..0.0054449, settle_us=1.7948..10.285
    startup ss_low_passives: iref_ua=11.048, iref_fast_ua=11.048, iref_slow_ua=11.048, iref_nominal_ua=10.883, t90_fast=9e-07, t90_slow=9e-05, tset_fast=1.5972e-06, tset_slow=9.5076e-05, e_full_max=1.1044e-11, settle_us=0..5.0757
    test_mux ss_low_passives: node_v=0.28752..1.1724, end_offset_v=-4.8575e-08..2.1743e-06, peak_distance=0.28766..1.3325, t_settled=7.076e-06..7.9753e-05, x_mean_v=0.41197, pin_mean_v=0.41181, x_ripple_v=0.19746, iref_ua=11.048, error_mv=-0.1559..0.0021742, settle_us=2.7268..10.322
    startup ff_high_passives: iref_ua=10.068, iref_fast_ua=10.068, iref_slow_ua=10.068, iref_nominal_ua=10.081, t90_fast=9e-07, t90_slow=9e-05, tset_fast=1.2229e-06, tset_slow=8.9974e-05, e_full_max=6.7323e-11, settle_us=0..0.32293
    test_mux ff_high_passives: node_v=0.37725..1.392, end_offset_v=-7.6105e-06..1.5261e-05, peak_distance=0.3775..1.6025, t_settled=1.0033e-05..7.8409e-05, x_mean_v=0.50169, pin_mean_v=0.50167, x_ripple_v=0.19839, iref_ua=10.068, error_mv=-0.0109..0.015261, settle_us=1.5113..12.536
    offset ss_cold mismatch: iref_ua=7.6219..8.3077(sigma 0.174), iref_nominal_ua=8.0798..8.1997(sigma 0.0255), offset_mv=-10.597..10.368(sigma 4.56)
    row if_offset_ss_cold, met on the schematic: 14.71413 mV (at least -40, at most 40) at ss_cold, 3sigma of 30 samples; 2 values from -12.652 to 14.714
