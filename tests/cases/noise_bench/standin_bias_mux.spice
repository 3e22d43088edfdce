* stand-in bias and test mux around the core cases: 10 uA into RB at nrb, vgm and vlocm held by ideal sources
* the mux keeps an off lvt pfet between test_out and if_p (gate and body on vdd) and an off lvt nfet on if_n
* RB carries m=1 as xschem writes it: ngspice gives every res_high_po of a deck twice the body capacitance
* once any of them carries m, so the flat and the hierarchical core only match with it

.subckt culvert_bias vdd vss vgm vlocm vbias_test
ibias vdd nrb 10u
* RB as drawn, eight units in series
XRB1 nrb rb2 vss sky130_fd_pr__res_high_po w=1.41 l=1.66 mult=1 m=1
XRB2 rb2 rb3 vss sky130_fd_pr__res_high_po w=1.41 l=1.66 mult=1 m=1
XRB3 rb3 rb4 vss sky130_fd_pr__res_high_po w=1.41 l=1.66 mult=1 m=1
XRB4 rb4 rb5 vss sky130_fd_pr__res_high_po w=1.41 l=1.66 mult=1 m=1
XRB5 rb5 rb6 vss sky130_fd_pr__res_high_po w=1.41 l=1.66 mult=1 m=1
XRB6 rb6 rb7 vss sky130_fd_pr__res_high_po w=1.41 l=1.66 mult=1 m=1
XRB7 rb7 rb8 vss sky130_fd_pr__res_high_po w=1.41 l=1.66 mult=1 m=1
XRB8 rb8 vss vss sky130_fd_pr__res_high_po w=1.41 l=1.66 mult=1 m=1
vgmset vgm vss dc 0.725
vlocmset vlocm vss dc 0.963
rtest vbias_test vss 100k
.ends

.subckt culvert_test_mux vdd vss x if_p if_n vbias_test sel_0 sel_1 sel_2 sel_3 test_out
XMP1 test_out vdd if_p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=1
XMN2 if_n vss test_out vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
rpin test_out vss 1meg
.ends
