* a subcircuit that is never closed
.subckt culvert_switches lo_p lo_n if_p if_n x vlocm vss
CWX x vss 5f
