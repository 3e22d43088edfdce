# Crossing runs of 2026-12-25 after the power change and the pair's dummies

Command: `make crossings` in a clean clone of commit bed986e, which runs `signoff sim benches/crossings.toml BENCH --corner NAME` for the conversion bench at each crossing and at tt at 0 C and 85 C, the startup and test_mux benches at each crossing, and the offset bench with 30 fixed-seed samples at ss_cold.
culvert_core was simulated from its Magic extraction, culvert_bias and culvert_test_mux from their schematics.
It took 8 min 28 s of wall time. These runs are outside CI.

## Printed figures

    conversion ss_hot_low_res: x_dc_v=0.36609, if_dc_v=1.0168, iref_ua=13.671, iref_nominal_ua=13.656, x_mean_v=0.48396, if_mean_v=1.0089, if_amplitude_mv=12.926, rf_amplitude_mv=2.7839, cg_db=13.337, power_mw=0.37951
    conversion ff_hot_low_vdd: x_dc_v=0.36953, if_dc_v=1.0293, iref_ua=13.411, iref_nominal_ua=13.445, x_mean_v=0.48862, if_mean_v=1.0212, if_amplitude_mv=12.9, rf_amplitude_mv=2.7842, cg_db=13.318, power_mw=0.36838
    conversion ss_low_passives: x_dc_v=0.294, if_dc_v=1.1422, iref_ua=11.048, iref_nominal_ua=10.883, x_mean_v=0.41953, if_mean_v=1.1339, if_amplitude_mv=12.938, rf_amplitude_mv=2.7809, cg_db=13.354, power_mw=0.31414
    conversion ff_high_passives: x_dc_v=0.38339, if_dc_v=1.3847, iref_ua=10.068, iref_nominal_ua=10.081, x_mean_v=0.50957, if_mean_v=1.3768, if_amplitude_mv=11.525, rf_amplitude_mv=2.4133, cg_db=13.581, power_mw=0.34108
    conversion tt_cold: x_dc_v=0.30141, if_dc_v=1.3238, iref_ua=9.3791, iref_nominal_ua=9.2142, x_mean_v=0.43163, if_mean_v=1.3155, if_amplitude_mv=12.625, rf_amplitude_mv=2.6627, cg_db=13.519, power_mw=0.29601
    conversion tt_hot: x_dc_v=0.37344, if_dc_v=1.2014, iref_ua=11.539, iref_nominal_ua=11.561, x_mean_v=0.49638, if_mean_v=1.1934, if_amplitude_mv=12.646, rf_amplitude_mv=2.6679, cg_db=13.516, power_mw=0.3557
    startup ss_hot_low_res: iref_ua=13.671, iref_fast_ua=13.671, iref_slow_ua=13.671, iref_nominal_ua=13.656, t90_fast=9e-07, t90_slow=9e-05, tset_fast=1.3494e-06, tset_slow=9.3671e-05, e_full_max=1.2218e-11, settle_us=0..3.6711
    test_mux ss_hot_low_res: node_v=0.36609..1.0168, end_offset_v=-1.7219e-07..3.1432e-06, peak_distance=0.36624..1.2539, t_settled=7.9217e-06..7.8511e-05, x_mean_v=0.48361, pin_mean_v=0.48334, x_ripple_v=0.18565, iref_ua=13.671, error_mv=-0.2776..0.0031432, settle_us=2.6052..11.014
    startup ff_hot_low_vdd: iref_ua=13.411, iref_fast_ua=13.411, iref_slow_ua=13.411, iref_nominal_ua=13.445, t90_fast=9e-07, t90_slow=9e-05, tset_fast=1.2781e-06, tset_slow=9.289e-05, e_full_max=1.2859e-11, settle_us=0..2.8902
    test_mux ff_hot_low_vdd: node_v=0.36953..1.0293, end_offset_v=-8.6379e-06..6.2435e-06, peak_distance=0.36968..1.2502, t_settled=8.0743e-06..7.7748e-05, x_mean_v=0.48819, pin_mean_v=0.48809, x_ripple_v=0.1896, iref_ua=13.411..13.411, error_mv=-0.1056..0.0062435, settle_us=1.7946..10.301
    startup ss_low_passives: iref_ua=11.048, iref_fast_ua=11.048, iref_slow_ua=11.048, iref_nominal_ua=10.883, t90_fast=9e-07, t90_slow=9e-05, tset_fast=1.4472e-06, tset_slow=9.5064e-05, e_full_max=1.8522e-11, settle_us=0..5.0641
    test_mux ss_low_passives: node_v=0.294..1.1422, end_offset_v=-2.3533e-06..1.4423e-06, peak_distance=0.29413..1.326, t_settled=7.1064e-06..7.9752e-05, x_mean_v=0.41918, pin_mean_v=0.41902, x_ripple_v=0.19127, iref_ua=11.048, error_mv=-0.1607..0.0014423, settle_us=2.8345..10.355
    startup ff_high_passives: iref_ua=10.068, iref_fast_ua=10.068, iref_slow_ua=10.068, iref_nominal_ua=10.081, t90_fast=9e-07, t90_slow=9e-05, tset_fast=1.1201e-06, tset_slow=8.9964e-05, e_full_max=2.4712e-11, settle_us=0..0.22013
    test_mux ff_high_passives: node_v=0.38339..1.3847, end_offset_v=-2.2919e-06..1.5248e-05, peak_distance=0.38362..1.5963, t_settled=1.0064e-05..7.8407e-05, x_mean_v=0.50919, pin_mean_v=0.50918, x_ripple_v=0.19165, iref_ua=10.068, error_mv=-0.0112..0.015248, settle_us=1.5138..12.534
    offset ss_cold mismatch: iref_ua=7.6219..8.3077(sigma 0.174), iref_nominal_ua=8.0882..8.2519(sigma 0.0396), offset_mv=-9.9785..15.677(sigma 4.89)
    row if_offset_ss_cold, met on the schematic: 15.26252 mV (at least -40, at most 40) at ss_cold, 3sigma of 30 samples; 2 values from -14.077 to 15.263

## By crossing

| crossing | conversion gain (dB) | power (mW) | if_p, LO idle (V) | x, LO idle (V) | start-up, worst (us) | test pin error, worst (mV) | test pin settling, worst (us) |
|---|---|---|---|---|---|---|---|
| ss, 1.62 V, 85 C, low resistors and capacitors | 13.34 | 0.380 | 1.017 | 0.366 | 3.67 | -0.278 | 11.0 |
| ff, 1.62 V, 85 C, low resistors and capacitors | 13.32 | 0.368 | 1.029 | 0.370 | 2.89 | -0.106 | 10.3 |
| ss, 1.62 V, 0 C, low resistors and capacitors | 13.35 | 0.314 | 1.142 | 0.294 | 5.06 | -0.161 | 10.4 |
| ff, 1.98 V, 85 C, high resistors and capacitors | 13.58 | 0.341 | 1.385 | 0.383 | 0.22 | 0.015 | 12.5 |
| tt, 1.8 V, 0 C | 13.52 | 0.296 | 1.324 | 0.301 | not run | not run | not run |
| tt, 1.8 V, 85 C | 13.52 | 0.356 | 1.201 | 0.373 | not run | not run | not run |

Every crossing meets every row that its benches judge, the project's rows of 13 dB and 0.5 mW included (13.32 dB and 0.380 mW at worst).
The lowest IF node, 1.017 V at ss, 1.62 V, 85 C with low resistors, keeps 67 mV over the 0.95 V that the switches need.
The offset at ss_cold over 30 samples read -14.08 to 15.26 mV as mean and 3 sigma.
