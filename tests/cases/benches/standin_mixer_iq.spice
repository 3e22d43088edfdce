* stand-in for culvert_mixer_iq with known figures, for testing the quadrature benches' measurements
* ideal multipliers for I and Q, a fixed supply current, the bias reference current through a copy of RB at nrb
* figures set by .param: standin_gain, standin_q_gain, standin_q_phase (degrees), standin_iref, standin_tau,
* standin_isupply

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
+ q_cos={cos(standin_q_phase*3.141592654/180)} q_sin={sin(standin_q_phase*3.141592654/180)}
xbias vdd vss vgm vlocm vbias_test culvert_bias
cin rf_in vss 2p
rloip lo_i_p vss 1g
rloin lo_i_n vss 1g
rloqp lo_q_p vss 1g
rloqn lo_q_n vss 1g
vx x vss 0.3
isupply vdd vss {standin_isupply}
rpin test_out vss 1meg

* each lo pair is 0.6 V peak differential open-circuit, so each output carries gain/2 of the rf
vmid mid vss 1.3
bifip if_i_p mid v = 0.5*standin_gain*v(rf_in, vss)*v(lo_i_p, lo_i_n)/0.6
bifin if_i_n mid v = -0.5*standin_gain*v(rf_in, vss)*v(lo_i_p, lo_i_n)/0.6

* the q lo turned standin_q_phase degrees back towards the i lo, so that q lags i by 90 less that phase
bifqp if_q_p mid v = 0.5*standin_gain*standin_q_gain*v(rf_in, vss)*(q_cos*v(lo_q_p, lo_q_n) + q_sin*v(lo_i_p, lo_i_n))/0.6
bifqn if_q_n mid v = -0.5*standin_gain*standin_q_gain*v(rf_in, vss)*(q_cos*v(lo_q_p, lo_q_n) + q_sin*v(lo_i_p, lo_i_n))/0.6
.ends culvert_mixer_iq
