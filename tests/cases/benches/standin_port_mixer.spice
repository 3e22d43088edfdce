* stand-in for culvert_mixer with known LO and IF ports, for testing the port and feedthrough benches
* lo_p is standin_lo_r in series with standin_lo_c, lo_n twice that impedance
* each IF pin is standin_if_r to a 1.3 V rail in parallel with standin_if_c, fed a Norton current of the
* ideal multiplier and of the LO feedthrough terms (standin_feed_p, standin_feed_n at the LO, standin_feed2_p,
* standin_feed2_n from its square)

.subckt culvert_bias vdd vss vgm vlocm vbias_test
rlag vdd lag 1meg
clag lag vss {standin_tau/1meg}
bref vdd nrb i = standin_iref*v(lag, vss)/vdd_final
xrb1 nrb rb2 vss sky130_fd_pr__res_high_po w=1.41 l=1.66
xrb2 rb2 rb3 vss sky130_fd_pr__res_high_po w=1.41 l=1.66
xrb3 rb3 rb4 vss sky130_fd_pr__res_high_po w=1.41 l=1.66
xrb4 rb4 rb5 vss sky130_fd_pr__res_high_po w=1.41 l=1.66
xrb5 rb5 rb6 vss sky130_fd_pr__res_high_po w=1.41 l=1.66
xrb6 rb6 rb7 vss sky130_fd_pr__res_high_po w=1.41 l=1.66
xrb7 rb7 rb8 vss sky130_fd_pr__res_high_po w=1.41 l=1.66
xrb8 rb8 vss vss sky130_fd_pr__res_high_po w=1.41 l=1.66
rgm vgm vss 1meg
rlocm vlocm vss 1meg
rbias vbias_test vss 1meg
.ends culvert_bias

.subckt culvert_mixer vdd vss rf_in lo_p lo_n if_p if_n test_out sel_0 sel_1 sel_2 sel_3
xbias vdd vss vgm vlocm vbias_test culvert_bias
cin rf_in vss 2p
isupply vdd vss {standin_isupply}
rpin test_out vss 1meg

rlop lo_p lop_c {standin_lo_r}
clop lop_c vss {standin_lo_c}
rlon lo_n lon_c {2*standin_lo_r}
clon lon_c vss {standin_lo_c/2}

vmid mid vss 1.3
rifp if_p mid {standin_if_r}
cifp if_p vss {standin_if_c}
rifn if_n mid {standin_if_r}
cifn if_n vss {standin_if_c}
bifp mid if_p i = (0.5*standin_gain*v(rf_in, vss)*v(lo_p, lo_n)/0.6 + standin_feed_p*v(lo_p, lo_n)
+ + standin_feed2_p*v(lo_p, lo_n)^2)/standin_if_r
bifn mid if_n i = (-0.5*standin_gain*v(rf_in, vss)*v(lo_p, lo_n)/0.6 - standin_feed_n*v(lo_p, lo_n)
+ + standin_feed2_n*v(lo_p, lo_n)^2)/standin_if_r
.ends culvert_mixer
