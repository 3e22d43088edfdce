* a flat culvert_core with the if_p fingers on two gate nets, which the bench must refuse

.subckt culvert_core vdd vss rf_in lo_p lo_n if_p if_n vgm vlocm x
X0 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.2
X1 rf_in xgm_g sky130_fd_pr__cap_mim_m3_1 l=31 w=31
X2 xgm_g vgm vss sky130_fd_pr__res_high_po w=1.41 l=85
X3 x xgm_g xgm_s vss sky130_fd_pr__nfet_01v8 ad=10.44 pd=74.32 as=13.05 ps=92.9 w=72 l=0.5
+ nf=8
X4 vss xgm_s vss sky130_fd_pr__res_high_po w=1.41 l=1.66
X5 vss xgm_s vss sky130_fd_pr__res_high_po w=1.41 l=1.66
X6 lo_p xsw_gp sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X7 lo_n xsw_gn sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X8 xsw_gp vlocm vss sky130_fd_pr__res_high_po w=1.41 l=11.8
X9 xsw_gn vlocm vss sky130_fd_pr__res_high_po w=1.41 l=11.8
X10 if_p xsw_gp x vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=2.9 ps=20.58 w=10 l=0.2
X11 x xsw_gq if_p vss sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=1.45 ps=10.58 w=10 l=0.2
X12 x xsw_gn if_n vss sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=1.45 ps=10.58 w=10 l=0.2
X13 if_n xsw_gn x vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=2.9 ps=20.58 w=10 l=0.2
X14 if_p vdd vss sky130_fd_pr__res_high_po w=1.41 l=34.8
X15 if_n vdd vss sky130_fd_pr__res_high_po w=1.41 l=34.8
X16 if_p vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X17 if_n vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
C0 x vss 10f
C1 xgm_g vss 5f
C2 xsw_gp vss 5f
C3 xsw_gn vss 5f
C4 if_p vss 10f
C5 if_n vss 10f
.ends
