* stand-in leaf cells for the tail capacitance probe: 100 fF in all at the tail (80 fF and 20 fF)
* culvert_transconductor, culvert_switches, culvert_loads, culvert_bias and culvert_test_mux, with their ports

.subckt culvert_transconductor rf_in x vgm vss
rin rf_in vgm 10k
rout x vss 20k
cout x vss 80f
.ends culvert_transconductor

.subckt culvert_switches lo_p lo_n if_p if_n x vlocm vss
rlop lo_p gp 1k
rlon lo_n gn 1k
rgp gp vlocm 3k
rgn gn vlocm 3k
rdp if_p vlocm 100k
rdn if_n vlocm 100k
ctail x vss 20f
.ends culvert_switches

.subckt culvert_loads vdd if_p if_n vss
rlp if_p vdd 8.3k
rln if_n vdd 8.3k
.ends culvert_loads

.subckt culvert_bias vdd vss vgm vlocm vbias_test
rtop vdd vlocm 10k
rmid vlocm vgm 10k
rbot vgm vss 10k
rtest vbias_test vss 100k
rrb nrb vss 5.345k
.ends culvert_bias

.subckt culvert_test_mux vdd vss x if_p if_n vbias_test sel_0 sel_1 sel_2 sel_3 test_out
rpin test_out vss 1meg
.ends culvert_test_mux
