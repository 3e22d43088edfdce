* stand-in quadrature core: the schematic leaves of the single core, two culvert_switches units a side and one
* culvert_loads_iq a branch, with the mixer's ports as spice/culvert_mixer_iq.spice has them

.subckt culvert_core_iq vdd vss rf_in lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n vgm vlocm x
xgm rf_in x vgm vss culvert_transconductor
xsw_i1 lo_i_p lo_i_n if_i_p if_i_n x vlocm vss culvert_switches
xsw_i2 lo_i_p lo_i_n if_i_p if_i_n x vlocm vss culvert_switches
xsw_q1 lo_q_p lo_q_n if_q_p if_q_n x vlocm vss culvert_switches
xsw_q2 lo_q_p lo_q_n if_q_p if_q_n x vlocm vss culvert_switches
xload_i vdd if_i_p if_i_n vss culvert_loads_iq
xload_q vdd if_q_p if_q_n vss culvert_loads_iq
.ends culvert_core_iq

.subckt culvert_loads_iq vdd if_p if_n vss
XRLP if_p vdd vss sky130_fd_pr__res_high_po W=1.41 L=69.6 mult=1 m=1
XRLN if_n vdd vss sky130_fd_pr__res_high_po W=1.41 L=69.6 mult=1 m=1
XCFP if_p vss sky130_fd_pr__cap_mim_m3_1 W=21 L=21 MF=1 m=1
XCFN if_n vss sky130_fd_pr__cap_mim_m3_1 W=21 L=21 MF=1 m=1
.ends culvert_loads_iq

.subckt culvert_mixer_iq vdd vss rf_in lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n test_out
+ sel_0 sel_1 sel_2 sel_3 sel_4 sel_5
xcore vdd vss rf_in lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n vgm vlocm x culvert_core_iq
xbias vdd vss vgm vlocm vbias_test culvert_bias
xmux vdd vss x if_i_p if_i_n vbias_test sel_0 sel_1 sel_2 sel_5 test_out culvert_test_mux
xmux_q vdd vss vss if_q_p if_q_n vss vss sel_3 sel_4 vss test_out culvert_test_mux
.ends culvert_mixer_iq
