* stand-in for culvert_mixer_iq with known LO and IF ports, for testing the quadrature port and feedthrough benches
* lo_i_p is standin_lo_r in series with standin_lo_c, and lo_i_n, lo_q_p and lo_q_n two, three and four times that
* impedance; the I pins are as in the single mixer's stand-in, the Q pins twice their impedance, and the Q
* feedthrough terms 1.5 times the I ones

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

.subckt culvert_mixer_iq vdd vss rf_in lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n test_out
+ sel_0 sel_1 sel_2 sel_3 sel_4 sel_5
xbias vdd vss vgm vlocm vbias_test culvert_bias
cin rf_in vss 2p
isupply vdd vss {standin_isupply}
rpin test_out vss 1meg

rloip lo_i_p loip_c {standin_lo_r}
cloip loip_c vss {standin_lo_c}
rloin lo_i_n loin_c {2*standin_lo_r}
cloin loin_c vss {standin_lo_c/2}
rloqp lo_q_p loqp_c {3*standin_lo_r}
cloqp loqp_c vss {standin_lo_c/3}
rloqn lo_q_n loqn_c {4*standin_lo_r}
cloqn loqn_c vss {standin_lo_c/4}

vmid mid vss 1.3
rifip if_i_p mid {standin_if_r}
cifip if_i_p vss {standin_if_c}
rifin if_i_n mid {standin_if_r}
cifin if_i_n vss {standin_if_c}
bifip mid if_i_p i = (0.5*standin_gain*v(rf_in, vss)*v(lo_i_p, lo_i_n)/0.6 + standin_feed_p*v(lo_i_p, lo_i_n)
+ + standin_feed2_p*v(lo_i_p, lo_i_n)^2)/standin_if_r
bifin mid if_i_n i = (-0.5*standin_gain*v(rf_in, vss)*v(lo_i_p, lo_i_n)/0.6 - standin_feed_n*v(lo_i_p, lo_i_n)
+ + standin_feed2_n*v(lo_i_p, lo_i_n)^2)/standin_if_r

rifqp if_q_p mid {2*standin_if_r}
cifqp if_q_p vss {standin_if_c/2}
rifqn if_q_n mid {2*standin_if_r}
cifqn if_q_n vss {standin_if_c/2}
bifqp mid if_q_p i = (0.5*standin_gain*v(rf_in, vss)*v(lo_q_p, lo_q_n)/0.6 + 1.5*standin_feed_p*v(lo_q_p, lo_q_n)
+ + 1.5*standin_feed2_p*v(lo_q_p, lo_q_n)^2)/(2*standin_if_r)
bifqn mid if_q_n i = (-0.5*standin_gain*v(rf_in, vss)*v(lo_q_p, lo_q_n)/0.6 - 1.5*standin_feed_n*v(lo_q_p, lo_q_n)
+ + 1.5*standin_feed2_n*v(lo_q_p, lo_q_n)^2)/(2*standin_if_r)
.ends culvert_mixer_iq
