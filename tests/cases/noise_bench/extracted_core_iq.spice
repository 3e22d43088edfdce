* culvert_core_iq flat in the form Magic extracts it, written by hand: one device a finger with source and
* drain either way, two fingers a switch, a shorted dummy, each load in two halves joined by an unlabelled
* net that carries wiring capacitance, Rg as one device, and wiring capacitors named Cw

.subckt culvert_core_iq vdd vss rf_in lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n vgm vlocm x
X0 if_i_p xsw_i_gp x vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.2
X1 x xsw_i_gp if_i_p vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.2
X2 if_i_n xsw_i_gn x vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.2
X3 x xsw_i_gn if_i_n vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.2
X4 x xsw_q_gp if_q_p vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.2
X5 if_q_p xsw_q_gp x vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.2
X6 if_q_n xsw_q_gn x vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.2
X7 x xsw_q_gn if_q_n vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.2
X8 x x x vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.2
X9 lo_i_p xsw_i_gp sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X10 lo_i_n xsw_i_gn sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X11 lo_q_p xsw_q_gp sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X12 lo_q_n xsw_q_gn sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X13 xsw_i_gp vlocm vss sky130_fd_pr__res_high_po_1p41 l=11.8
X14 xsw_i_gp vlocm vss sky130_fd_pr__res_high_po_1p41 l=11.8
X15 xsw_i_gn vlocm vss sky130_fd_pr__res_high_po_1p41 l=11.8
X16 xsw_i_gn vlocm vss sky130_fd_pr__res_high_po_1p41 l=11.8
X17 xsw_q_gp vlocm vss sky130_fd_pr__res_high_po_1p41 l=11.8
X18 xsw_q_gp vlocm vss sky130_fd_pr__res_high_po_1p41 l=11.8
X19 xsw_q_gn vlocm vss sky130_fd_pr__res_high_po_1p41 l=11.8
X20 xsw_q_gn vlocm vss sky130_fd_pr__res_high_po_1p41 l=11.8
X21 net_40_68_64_65 vdd vss sky130_fd_pr__res_high_po_1p41 l=35.4
X22 net_40_68_64_65 if_i_p vss sky130_fd_pr__res_high_po_1p41 l=35.4
X23 vdd net_46_35_64_65 vss sky130_fd_pr__res_high_po_1p41 l=35.4
X24 if_i_n net_46_35_64_65 vss sky130_fd_pr__res_high_po_1p41 l=35.4
X25 net_44_46_64_65 vdd vss sky130_fd_pr__res_high_po_1p41 l=35.4
X26 net_44_46_64_65 if_q_p vss sky130_fd_pr__res_high_po_1p41 l=35.4
X27 net_42_57_64_65 vdd vss sky130_fd_pr__res_high_po_1p41 l=35.4
X28 if_q_n net_42_57_64_65 vss sky130_fd_pr__res_high_po_1p41 l=35.4
X29 vss vss vss sky130_fd_pr__res_high_po_1p41 l=35.4
X30 if_i_p vss sky130_fd_pr__cap_mim_m3_1 l=21.2 w=21.2
X31 if_i_n vss sky130_fd_pr__cap_mim_m3_1 l=21.2 w=21.2
X32 if_q_p vss sky130_fd_pr__cap_mim_m3_1 l=21.2 w=21.2
X33 if_q_n vss sky130_fd_pr__cap_mim_m3_1 l=21.2 w=21.2
X34 x xgm_g xgm_s vss sky130_fd_pr__nfet_01v8 ad=2.61 pd=18.58 as=1.305 ps=9.29 w=36 l=0.5
X35 xgm_s xgm_g x vss sky130_fd_pr__nfet_01v8 ad=1.305 pd=9.29 as=2.61 ps=18.58 w=36 l=0.5
X36 xgm_s vss vss sky130_fd_pr__res_high_po_1p41 l=1.66
X37 xgm_s vss vss sky130_fd_pr__res_high_po_1p41 l=1.66
X38 xgm_g vgm vss sky130_fd_pr__res_high_po_1p41 l=85
X39 rf_in xgm_g sky130_fd_pr__cap_mim_m3_1 l=21.9 w=21.9
X40 rf_in xgm_g sky130_fd_pr__cap_mim_m3_1 l=21.9 w=21.9
X41 rf_in vss sky130_fd_pr__cap_mim_m3_1 l=28 w=28
Cw0 x vss 3.51f
Cw1 if_i_p xsw_i_gp 1.30f
Cw2 net_40_68_64_65 vss 5.12f
Cw3 net_42_57_64_65 if_q_p 0.41f
Cw4 xsw_i_gn xsw_q_gp 4.56f
.ends
