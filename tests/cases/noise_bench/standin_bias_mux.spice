* stand-in bias and test mux around the core cases: 10 uA into MREF, vgm and vlocm held by ideal sources
* the mux keeps an off lvt pfet between test_out and if_p (gate and body on vdd) and an off lvt nfet on if_n
* RB carries m=1 as xschem writes it: ngspice gives every res_high_po of a deck twice the body capacitance
* once any of them carries m, so the flat and the hierarchical core only match with it

.subckt culvert_bias vdd vss vgm vlocm vbias_test
ibias vdd nb1 10u
XMREF nb1 nb1 vss vss sky130_fd_pr__nfet_01v8 L=2 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 m=1
vgmset vgm vss dc 0.725
vlocmset vlocm vss dc 0.963
XRB vbias_test vss vss sky130_fd_pr__res_high_po W=1.41 L=22 mult=1 m=1
.ends

.subckt culvert_test_mux vdd vss x if_p if_n vbias_test sel_0 sel_1 sel_2 sel_3 test_out
XMP1 test_out vdd if_p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=1
XMN2 if_n vss test_out vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
rpin test_out vss 1meg
.ends
