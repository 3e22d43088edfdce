# Crossing runs of 2026-12-24

Commands: `signoff sim benches/crossings.toml conversion --corner NAME` for each crossing, and `signoff sim benches/crossings.toml offset --corner ff_hot --samples 300`, on commit d52312d, schematic netlists.
These runs are outside CI. `benches/crossings.toml` holds the crossing corners and is not a sign-off configuration.

## Conversion bench

    conversion ss_hot_low_res: x_dc_v=0.33035, if_dc_v=1.0896, iref_ua=13.286, iref_nominal_ua=13.654, x_mean_v=0.44999, if_mean_v=1.0811, if_amplitude_mv=12.59, rf_amplitude_mv=2.7738, cg_db=13.139, power_mw=0.37125
    conversion ff_hot_low_vdd: x_dc_v=0.32272, if_dc_v=1.1118, iref_ua=12.811, iref_nominal_ua=13.444, x_mean_v=0.44346, if_mean_v=1.1029, if_amplitude_mv=12.388, rf_amplitude_mv=2.7742, cg_db=12.997, power_mw=0.35267
    conversion ss_low_passives: x_dc_v=0.26511, if_dc_v=1.2101, iref_ua=10.993, iref_nominal_ua=10.883, x_mean_v=0.39193, if_mean_v=1.2014, if_amplitude_mv=12.463, rf_amplitude_mv=2.772, cg_db=13.057, power_mw=0.30332
    conversion ff_high_passives: x_dc_v=0.34275, if_dc_v=1.4551, iref_ua=9.9258, iref_nominal_ua=10.079, x_mean_v=0.4694, if_mean_v=1.4463, if_amplitude_mv=11.928, rf_amplitude_mv=2.5553, cg_db=13.383, power_mw=0.3344

## Offset at ff_hot, 300 fixed-seed mismatch samples

    offset_mv: mean -0.44 mV, sigma 5.05 mV, mean minus 3 sigma -15.6 mV, mean plus 3 sigma 14.7 mV
    (read from the offset_mv line of each sample's run.log)
