* stand-in for culvert_mixer with known dc nodes and supply currents, for testing the dc_nodes bench
* figures set by .param: standin_x, standin_x_slope, standin_if, standin_offset, standin_offset_lo,
* standin_vbias, standin_iref, standin_isupply, standin_isupply_lo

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

* the lo share is 1 on average over whole periods of the bench's 0.6 V peak differential lo, and 0 when idle
.subckt culvert_core vdd vss rf_in lo_p lo_n if_p if_n vgm vlocm x
cin rf_in vss 2p
rlop lo_p vss 1g
rlon lo_n vss 1g
bshare share vss v = v(lo_p, lo_n)*v(lo_p, lo_n)/0.18
bx x vss v = standin_x + standin_x_slope*time
bsupply vdd vss i = standin_isupply + standin_isupply_lo*v(share, vss)
vmid mid vss {standin_if}
bifp if_p mid v = 0.5*(standin_offset + (standin_offset_lo - standin_offset)*v(share, vss))
bifn if_n mid v = -0.5*(standin_offset + (standin_offset_lo - standin_offset)*v(share, vss))
.ends culvert_core

.subckt culvert_mixer vdd vss rf_in lo_p lo_n if_p if_n test_out sel_0 sel_1 sel_2 sel_3
xcore vdd vss rf_in lo_p lo_n if_p if_n vgm vlocm x culvert_core
xbias vdd vss vgm vlocm vbias_test culvert_bias
rpin test_out vss 1meg
.ends culvert_mixer
