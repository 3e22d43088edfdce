* stand-in for culvert_mixer and culvert_mixer_iq with a known input and compression, for testing the rf port
* benches' measurements
* the pin is standin_rin in series with standin_cin to vss, and each output carries gain/2 of
* v - standin_cubic v^3 at the pin, so that the gain falls by 1 dB where 3/4 standin_cubic a^2 is 0.1087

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

.subckt standin_rf_pin rf_in vss
rin rf_in mid {standin_rin}
cin mid vss {standin_cin}
.ends standin_rf_pin

.subckt culvert_mixer vdd vss rf_in lo_p lo_n if_p if_n test_out sel_0 sel_1 sel_2 sel_3
xbias vdd vss vgm vlocm vbias_test culvert_bias
xpin rf_in vss standin_rf_pin
rlop lo_p vss 1g
rlon lo_n vss 1g
isupply vdd vss {standin_isupply}
rtest test_out vss 1meg
vmid mid vss 1.3
bifp if_p mid v = 0.5*standin_gain*(v(rf_in, vss) - standin_cubic*v(rf_in, vss)^3)*v(lo_p, lo_n)/0.6
bifn if_n mid v = -0.5*standin_gain*(v(rf_in, vss) - standin_cubic*v(rf_in, vss)^3)*v(lo_p, lo_n)/0.6
.ends culvert_mixer

.subckt culvert_mixer_iq vdd vss rf_in lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n test_out
+ sel_0 sel_1 sel_2 sel_3 sel_4 sel_5
xbias vdd vss vgm vlocm vbias_test culvert_bias
xpin rf_in vss standin_rf_pin
rloip lo_i_p vss 1g
rloin lo_i_n vss 1g
rloqp lo_q_p vss 1g
rloqn lo_q_n vss 1g
isupply vdd vss {standin_isupply}
rtest test_out vss 1meg
vmid mid vss 1.3
bifip if_i_p mid v = 0.5*standin_gain*(v(rf_in, vss) - standin_cubic*v(rf_in, vss)^3)*v(lo_i_p, lo_i_n)/0.6
bifin if_i_n mid v = -0.5*standin_gain*(v(rf_in, vss) - standin_cubic*v(rf_in, vss)^3)*v(lo_i_p, lo_i_n)/0.6
bifqp if_q_p mid v = 0.5*standin_gain*standin_q_gain*(v(rf_in, vss) - standin_cubic*v(rf_in, vss)^3)*v(lo_q_p, lo_q_n)/0.6
bifqn if_q_n mid v = -0.5*standin_gain*standin_q_gain*(v(rf_in, vss) - standin_cubic*v(rf_in, vss)^3)*v(lo_q_p, lo_q_n)/0.6
.ends culvert_mixer_iq
