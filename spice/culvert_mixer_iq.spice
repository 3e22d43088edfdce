* culvert_mixer_iq: quadrature core, constant-gm bias and two test muxes
.include culvert_core_iq.spice

.subckt culvert_mixer_iq vdd vss rf_in lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n test_out
+ sel_0 sel_1 sel_2 sel_3 sel_4 sel_5
xcore vdd vss rf_in lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n vgm vlocm x culvert_core_iq
xbias vdd vss vgm vlocm vbias_test culvert_bias
xmux vdd vss x if_i_p if_i_n vbias_test sel_0 sel_1 sel_2 sel_5 test_out culvert_test_mux

* q outputs: the x and vbias_test channels of the second mux are unused, their inputs and selects on vss
xmux_q vdd vss vss if_q_p if_q_n vss vss sel_3 sel_4 vss test_out culvert_test_mux
.ends culvert_mixer_iq
