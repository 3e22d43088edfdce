* stand-in test mux for the bias cases, as in standin_bias_mux.spice: an off lvt pfet between test_out and if_p
* (gate and body on vdd) and an off lvt nfet on if_n

.subckt culvert_test_mux vdd vss x if_p if_n vbias_test sel_0 sel_1 sel_2 sel_3 test_out
XMP1 test_out vdd if_p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=1
XMN2 if_n vss test_out vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
rpin test_out vss 1meg
.ends
