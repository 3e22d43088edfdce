* culvert_core: transconductor, switching pair and loads

.subckt culvert_core vdd vss rf_in lo_p lo_n if_p if_n vgm vlocm x
xgm rf_in x vgm vss culvert_transconductor
xsw lo_p lo_n if_p if_n x vlocm vss culvert_switches
xload vdd if_p if_n vss culvert_loads
.ends culvert_core
