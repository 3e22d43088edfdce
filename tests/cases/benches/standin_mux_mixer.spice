* stand-in for culvert_mixer with a known test pin, for testing the test_mux bench's measurements
* each select closes an ideal switch from its node through standin_path to the pin, with standin_offset in series
* figures set by .param: standin_path, standin_offset, standin_iref, standin_x, standin_if, standin_vbias

.subckt culvert_bias vdd vss vgm vlocm vbias_test
bref vdd nrb i = standin_iref
* RB as drawn, eight units in series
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
vbias vbias_test vss {standin_vbias}
.ends culvert_bias

.subckt culvert_core vdd vss rf_in lo_p lo_n if_p if_n vgm vlocm x
cin rf_in vss 2p
rlop lo_p vss 3k
rlon lo_n vss 3k
* x carries the square of the lo difference, 0.2 V peak to peak at full lo, less its mean
bx x vss v = standin_x + 0.575*(v(lo_p, lo_n)*v(lo_p, lo_n) - v(lo_square))
bsquare square vss v = v(lo_p, lo_n)*v(lo_p, lo_n)
rsquare square lo_square 1k
csquare lo_square vss 20p
vifp if_p vss {standin_if}
vifn if_n vss {standin_if - 0.1}
.ends culvert_core

.subckt standin_channel node pin sel vss
voffset shifted node {standin_offset}
spath shifted path sel vss standin_switch
rpath path pin {standin_path}
.model standin_switch sw vt=0.9 vh=0.1 ron=1m roff=1e15
.ends standin_channel

.subckt culvert_mixer vdd vss rf_in lo_p lo_n if_p if_n test_out sel_0 sel_1 sel_2 sel_3
xcore vdd vss rf_in lo_p lo_n if_p if_n vgm vlocm x culvert_core
xbias vdd vss vgm vlocm vbias_test culvert_bias
x0 x test_out sel_0 vss standin_channel
x1 if_p test_out sel_1 vss standin_channel
x2 if_n test_out sel_2 vss standin_channel
x3 vbias_test test_out sel_3 vss standin_channel
.ends culvert_mixer
