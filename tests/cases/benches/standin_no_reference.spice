* stand-in for culvert_mixer whose bias has no RB and no net nrb, for testing that a bench gives no figure then
* an ideal multiplier, a fixed supply current, the reference current into a plain resistor
* figures set by .param: standin_gain, standin_mux_factor, standin_offset, standin_iref, standin_tau, standin_isupply

.subckt culvert_bias vdd vss vgm vlocm vbias_test
* reference current follows the supply through a first-order lag of standin_tau
rlag vdd lag 1meg
clag lag vss {standin_tau/1meg}
bref vdd nb1 i = standin_iref*v(lag, vss)/vdd_final
rmref nb1 vss 60k
rgm vgm vss 1meg
rlocm vlocm vss 1meg
rbias vbias_test vss 1meg
.ends culvert_bias

.subckt culvert_core vdd vss rf_in lo_p lo_n if_p if_n vgm vlocm x gain={standin_gain}
cin rf_in vss 2p
rlop lo_p vss 1g
rlon lo_n vss 1g
vx x vss 0.3
isupply vdd vss {standin_isupply}
* the lo sources are 0.6 V peak differential open-circuit, so the if carries gain/2 of the rf
vmid mid vss 1.3
bifp if_p mid v = 0.5*(gain*v(rf_in, vss)*v(lo_p, lo_n)/0.6 + standin_offset)
bifn if_n mid v = -0.5*(gain*v(rf_in, vss)*v(lo_p, lo_n)/0.6 + standin_offset)
.ends culvert_core

.subckt culvert_mixer vdd vss rf_in lo_p lo_n if_p if_n test_out sel_0 sel_1 sel_2 sel_3
xcore vdd vss rf_in lo_p lo_n if_p if_n vgm vlocm x culvert_core gain={standin_gain*standin_mux_factor}
xbias vdd vss vgm vlocm vbias_test culvert_bias
rpin test_out vss 1meg
.ends culvert_mixer
