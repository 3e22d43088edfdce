* culvert_mixer: core, constant-gm bias and test mux
.include culvert_core.spice

.subckt culvert_mixer vdd vss rf_in lo_p lo_n if_p if_n test_out sel_0 sel_1 sel_2 sel_3
xcore vdd vss rf_in lo_p lo_n if_p if_n vgm vlocm x culvert_core
xbias vdd vss vgm vlocm vbias_test culvert_bias
xmux vdd vss x if_p if_n vbias_test sel_0 sel_1 sel_2 sel_3 test_out culvert_test_mux
.ends culvert_mixer
