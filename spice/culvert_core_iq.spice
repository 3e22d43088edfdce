* culvert_core_iq: transconductor, I and Q switching pairs on one tail, I and Q loads

.subckt culvert_core_iq vdd vss rf_in lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n vgm vlocm x
xgm rf_in x vgm vss culvert_transconductor
xsw_i lo_i_p lo_i_n if_i_p if_i_n x vlocm vss culvert_switches_iq
xsw_q lo_q_p lo_q_n if_q_p if_q_n x vlocm vss culvert_switches_iq
xload_i vdd if_i_p if_i_n vss culvert_loads_iq
xload_q vdd if_q_p if_q_n vss culvert_loads_iq
.ends culvert_core_iq
