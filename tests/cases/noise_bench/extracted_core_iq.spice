* culvert_core_iq as signoff extracts it from the GDS that layout/culvert_core_iq.tcl draws, written by
* 'signoff extract signoff/core_iq.toml culvert_core_iq' and kept as a case of a flat drawn quadrature core
* culvert_core_iq, extracted by Magic
.subckt culvert_core_iq vdd vss rf_in lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n vgm vlocm x
X0 if_q_n xsw_q_gn x vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.2
X1 if_i_p xsw_i_gp x vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.2
X2 x xsw_q_gp if_q_p vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.2
X3 xsw_i_gp vlocm vss sky130_fd_pr__res_high_po_1p41 l=11.8
X4 net_42_57_64_65 if_q_n vss sky130_fd_pr__res_high_po_1p41 l=35.4
X5 if_q_p xsw_q_gp x vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.2
X6 xgm_s xgm_g x vss sky130_fd_pr__nfet_01v8 ad=2.61 pd=18.58 as=1.305 ps=9.29 w=9 l=0.5
X7 if_q_n xsw_q_gn x vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.2
X8 if_i_p xsw_i_gp x vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.2
X9 lo_q_n xsw_q_gn sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X10 x xsw_i_gp if_i_p vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.2
X11 net_57_965_6_795 net_76_965_8_685 vss sky130_fd_pr__res_high_po_1p41 l=17
X12 x xsw_i_gp if_i_p vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.2
X13 x x x vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=40.89 ps=296.5 w=5 l=0.2
X14 net_40_68_64_65 vdd vss sky130_fd_pr__res_high_po_1p41 l=35.4
X15 net_46_35_64_65 if_i_n vss sky130_fd_pr__res_high_po_1p41 l=35.4
X16 xsw_q_gn vlocm vss sky130_fd_pr__res_high_po_1p41 l=11.8
X17 xsw_i_gp vlocm vss sky130_fd_pr__res_high_po_1p41 l=11.8
X18 x xsw_q_gn if_q_n vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.2
X19 x xsw_i_gp if_i_p vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.2
X20 if_q_n xsw_q_gn x vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.2
X21 xgm_s xgm_g x vss sky130_fd_pr__nfet_01v8 ad=1.305 pd=9.29 as=1.305 ps=9.29 w=9 l=0.5
X22 lo_q_p xsw_q_gp sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X23 xsw_q_gp vlocm vss sky130_fd_pr__res_high_po_1p41 l=11.8
X24 if_i_p xsw_i_gp x vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.2
X25 x xsw_i_gp if_i_p vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.2
X26 xgm_s xgm_g x vss sky130_fd_pr__nfet_01v8 ad=1.305 pd=9.29 as=1.305 ps=9.29 w=9 l=0.5
X27 x xgm_g xgm_s vss sky130_fd_pr__nfet_01v8 ad=1.305 pd=9.29 as=1.305 ps=9.29 w=9 l=0.5
X28 net_42_57_64_65 vdd vss sky130_fd_pr__res_high_po_1p41 l=35.4
X29 xsw_i_gn vlocm vss sky130_fd_pr__res_high_po_1p41 l=11.8
X30 net_40_68_64_65 if_i_p vss sky130_fd_pr__res_high_po_1p41 l=35.4
X31 vss vss vss sky130_fd_pr__res_high_po_1p41 l=35.4
X32 x xsw_q_gp if_q_p vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.2
X33 xgm_s vss vss sky130_fd_pr__res_high_po_1p41 l=1.66
X34 lo_i_p xsw_i_gp sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X35 x xsw_q_gn if_q_n vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.2
X36 if_i_n xsw_i_gn x vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.2
X37 if_q_n xsw_q_gn x vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.2
X38 if_i_n vss sky130_fd_pr__cap_mim_m3_1 l=21.2 w=21.2
X39 x x x vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=0 ps=0 w=5 l=0.2
X40 if_q_p xsw_q_gp x vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.2
X41 x x x vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0 ps=0 w=5 l=0.2
X42 xgm_s xgm_g x vss sky130_fd_pr__nfet_01v8 ad=1.305 pd=9.29 as=1.305 ps=9.29 w=9 l=0.5
X43 x xgm_g xgm_s vss sky130_fd_pr__nfet_01v8 ad=1.305 pd=9.29 as=1.305 ps=9.29 w=9 l=0.5
X44 net_57_965_6_795 net_76_965_4_905 vss sky130_fd_pr__res_high_po_1p41 l=17
X45 if_i_p vss sky130_fd_pr__cap_mim_m3_1 l=21.2 w=21.2
X46 x xsw_q_gn if_q_n vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.2
X47 x xgm_g xgm_s vss sky130_fd_pr__nfet_01v8 ad=1.305 pd=9.29 as=1.305 ps=9.29 w=9 l=0.5
X48 xgm_s vss vss sky130_fd_pr__res_high_po_1p41 l=1.66
X49 net_46_35_64_65 vdd vss sky130_fd_pr__res_high_po_1p41 l=35.4
X50 net_57_965_3_015 net_76_965_4_905 vss sky130_fd_pr__res_high_po_1p41 l=17
X51 if_q_p xsw_q_gp x vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.2
X52 net_57_965_3_015 vgm vss sky130_fd_pr__res_high_po_1p41 l=17
X53 if_i_n xsw_i_gn x vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.2
X54 x xgm_g xgm_s vss sky130_fd_pr__nfet_01v8 ad=1.305 pd=9.29 as=2.61 ps=18.58 w=9 l=0.5
X55 if_i_n xsw_i_gn x vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.2
X56 xsw_q_gn vlocm vss sky130_fd_pr__res_high_po_1p41 l=11.8
X57 x xsw_i_gn if_i_n vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.2
X58 x xsw_q_gn if_q_n vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.2
X59 xsw_q_gp vlocm vss sky130_fd_pr__res_high_po_1p41 l=11.8
X60 x x x vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0 ps=0 w=5 l=0.2
X61 x xsw_q_gp if_q_p vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.2
X62 if_q_p vss sky130_fd_pr__cap_mim_m3_1 l=21.2 w=21.2
X63 rf_in xgm_g sky130_fd_pr__cap_mim_m3_1 l=21.9 w=21.9
X64 vss vss vss sky130_fd_pr__res_high_po_1p41 l=35.4
X65 net_44_46_64_65 if_q_p vss sky130_fd_pr__res_high_po_1p41 l=35.4
X66 rf_in vss sky130_fd_pr__cap_mim_m3_1 l=28 w=28
X67 if_q_p xsw_q_gp x vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.2
X68 if_i_n xsw_i_gn x vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.2
X69 rf_in xgm_g sky130_fd_pr__cap_mim_m3_1 l=21.9 w=21.9
X70 xsw_i_gn vlocm vss sky130_fd_pr__res_high_po_1p41 l=11.8
X71 x xsw_q_gp if_q_p vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.2
X72 x xsw_i_gn if_i_n vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.2
X73 if_q_n vss sky130_fd_pr__cap_mim_m3_1 l=21.2 w=21.2
X74 net_44_46_64_65 vdd vss sky130_fd_pr__res_high_po_1p41 l=35.4
X75 x xsw_i_gn if_i_n vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.2
X76 if_i_p xsw_i_gp x vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.2
X77 x xsw_i_gn if_i_n vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.2
X78 xgm_g net_76_965_8_685 vss sky130_fd_pr__res_high_po_1p41 l=17
X79 lo_i_n xsw_i_gn sky130_fd_pr__cap_mim_m3_1 l=30 w=30
Cw0 if_i_n if_i_p 1.15295e-15
Cw1 if_i_n if_q_n 5.03052e-15
Cw2 if_i_n if_q_p 5.87625e-15
Cw3 if_i_n net_40_68_64_65 1.787e-17
Cw4 if_i_n net_42_57_64_65 1.584e-17
Cw5 if_i_n net_44_46_64_65 1.1076e-16
Cw6 if_i_n net_46_35_64_65 1.6054e-16
Cw7 if_i_n vdd 1.7707e-16
Cw8 if_i_n vss 4.33128e-14
Cw9 if_i_n x 7.15496e-15
Cw10 if_i_n xgm_g 7.82e-18
Cw11 if_i_n xsw_i_gn 8.6716e-16
Cw12 if_i_n xsw_i_gp 6.668e-17
Cw13 if_i_n xsw_q_gn 6.412e-17
Cw14 if_i_n xsw_q_gp 8.238e-17
Cw15 if_i_p if_q_n 5.00298e-15
Cw16 if_i_p if_q_p 4.9684e-16
Cw17 if_i_p lo_i_p 1.46089e-15
Cw18 if_i_p net_40_68_64_65 6.653e-17
Cw19 if_i_p net_42_57_64_65 6.23e-18
Cw20 if_i_p net_44_46_64_65 1.205e-16
Cw21 if_i_p net_46_35_64_65 1.2859e-16
Cw22 if_i_p vdd 5.3955e-16
Cw23 if_i_p vss 4.68327e-14
Cw24 if_i_p x 7.96771e-15
Cw25 if_i_p xgm_g 1.551e-17
Cw26 if_i_p xsw_i_gn 9.528e-17
Cw27 if_i_p xsw_i_gp 1.29532e-15
Cw28 if_i_p xsw_q_gn 8.792e-17
Cw29 if_i_p xsw_q_gp 8.544e-17
Cw30 if_q_n if_q_p 1.23316e-15
Cw31 if_q_n net_40_68_64_65 2.436e-17
Cw32 if_q_n net_42_57_64_65 5.108e-17
Cw33 if_q_n net_44_46_64_65 1.0362e-16
Cw34 if_q_n net_46_35_64_65 1.1317e-16
Cw35 if_q_n vdd 1.7715e-16
Cw36 if_q_n vss 4.33458e-14
Cw37 if_q_n x 6.91777e-15
Cw38 if_q_n xgm_g 4.46e-18
Cw39 if_q_n xsw_i_gn 4.7183e-16
Cw40 if_q_n xsw_i_gp 1.1842e-16
Cw41 if_q_n xsw_q_gn 8.5708e-16
Cw42 if_q_n xsw_q_gp 8.201e-17
Cw43 if_q_p lo_q_p 1.46089e-15
Cw44 if_q_p net_40_68_64_65 3.902e-17
Cw45 if_q_p net_42_57_64_65 3.736e-17
Cw46 if_q_p net_44_46_64_65 2.131e-16
Cw47 if_q_p net_46_35_64_65 6.17e-18
Cw48 if_q_p vdd 5.3986e-16
Cw49 if_q_p vss 4.67972e-14
Cw50 if_q_p x 7.11778e-15
Cw51 if_q_p xgm_g 4.98e-18
Cw52 if_q_p xsw_i_gn 1.3968e-16
Cw53 if_q_p xsw_i_gp 7.576e-17
Cw54 if_q_p xsw_q_gn 9.845e-17
Cw55 if_q_p xsw_q_gp 1.26836e-15
Cw56 lo_i_n lo_q_p 7.2107e-16
Cw57 lo_i_n vdd 2.15e-18
Cw58 lo_i_n vss 2.20277e-15
Cw59 lo_i_n xsw_i_gn 7.9056e-14
Cw60 lo_i_n xsw_i_gp 8.68e-18
Cw61 lo_i_n xsw_q_gn 1.404e-17
Cw62 lo_i_n xsw_q_gp 9.508e-17
Cw63 lo_i_p lo_q_n 7.2107e-16
Cw64 lo_i_p net_44_46_64_65 3.09e-18
Cw65 lo_i_p vss 1.40064e-15
Cw66 lo_i_p xsw_i_gp 7.90302e-14
Cw67 lo_i_p xsw_q_gn 3.162e-17
Cw68 lo_q_n vdd 2.15e-18
Cw69 lo_q_n vss 2.27291e-15
Cw70 lo_q_n xsw_i_gp 6.709e-17
Cw71 lo_q_n xsw_q_gn 7.90415e-14
Cw72 lo_q_p net_40_68_64_65 3.93e-18
Cw73 lo_q_p vss 1.40079e-15
Cw74 lo_q_p xsw_i_gn 3.162e-17
Cw75 lo_q_p xsw_q_gp 7.90302e-14
Cw76 net_40_68_64_65 net_42_57_64_65 1.23712e-15
Cw77 net_40_68_64_65 net_44_46_64_65 3.9268e-16
Cw78 net_40_68_64_65 net_46_35_64_65 5.4248e-16
Cw79 net_40_68_64_65 vss 2.50173e-15
Cw80 net_40_68_64_65 xsw_q_gp 1.196e-17
Cw81 net_42_57_64_65 net_44_46_64_65 6.3118e-16
Cw82 net_42_57_64_65 net_46_35_64_65 7.4304e-16
Cw83 net_42_57_64_65 vss 1.21288e-15
Cw84 net_42_57_64_65 xsw_q_gp 4.27e-18
Cw85 net_44_46_64_65 net_46_35_64_65 1.31222e-15
Cw86 net_44_46_64_65 vss 1.98761e-15
Cw87 net_44_46_64_65 xsw_i_gp 5.174e-17
Cw88 net_44_46_64_65 xsw_q_gp 2.528e-17
Cw89 net_46_35_64_65 vss 1.12852e-15
Cw90 net_46_35_64_65 xsw_i_gp 1.65e-18
Cw91 net_57_965_3_015 net_57_965_6_795 2.9626e-16
Cw92 net_57_965_3_015 vss 1.16776e-15
Cw93 net_57_965_3_015 xgm_g 6.46e-18
Cw94 net_57_965_6_795 vss 8.4016e-16
Cw95 net_57_965_6_795 xgm_g 3.2579e-16
Cw96 net_57_965_6_795 xgm_s 4.86e-17
Cw97 net_76_965_4_905 net_76_965_8_685 2.9626e-16
Cw98 net_76_965_4_905 vgm 3.0251e-16
Cw99 net_76_965_4_905 vss 9.062e-16
Cw100 net_76_965_4_905 xgm_g 6.15e-18
Cw101 net_76_965_8_685 vss 1.18042e-15
Cw102 net_76_965_8_685 xgm_g 3.23e-17
Cw103 rf_in vss 7.35303e-14
Cw104 rf_in xgm_g 8.60026e-14
Cw105 rf_in xsw_i_gp 4.8817e-16
Cw106 rf_in xsw_q_gn 7.3033e-16
Cw107 vdd vss 3.42546e-15
Cw108 vdd xsw_i_gn 1.62e-18
Cw109 vdd xsw_i_gp 3.7316e-16
Cw110 vdd xsw_q_gn 1.65e-18
Cw111 vdd xsw_q_gp 1.514e-17
Cw112 vgm vss 7.3136e-16
Cw113 vlocm vss 4.45072e-15
Cw114 vss x 3.51444e-15
Cw115 vss xgm_g 2.96196e-14
Cw116 vss xgm_s 3.29547e-15
Cw117 vss xsw_i_gn 2.06843e-14
Cw118 vss xsw_i_gp 2.43352e-14
Cw119 vss xsw_q_gn 1.93427e-14
Cw120 vss xsw_q_gp 2.43416e-14
Cw121 x xgm_g 3.48528e-15
Cw122 x xgm_s 7.63074e-15
Cw123 x xsw_i_gn 1.03784e-15
Cw124 x xsw_i_gp 9.2205e-16
Cw125 x xsw_q_gn 8.3569e-16
Cw126 x xsw_q_gp 8.3647e-16
Cw127 xgm_g xgm_s 3.39038e-15
Cw128 xgm_g xsw_i_gn 1.386e-17
Cw129 xgm_g xsw_i_gp 1.215e-17
Cw130 xgm_g xsw_q_gn 5.6867e-16
Cw131 xgm_g xsw_q_gp 1.3e-17
Cw132 xgm_s xsw_q_gn 1.09e-18
Cw133 xsw_i_gn xsw_i_gp 9.7487e-16
Cw134 xsw_i_gn xsw_q_gn 3.5244e-15
Cw135 xsw_i_gn xsw_q_gp 4.55566e-15
Cw136 xsw_i_gp xsw_q_gn 4.55244e-15
Cw137 xsw_i_gp xsw_q_gp 2.91761e-15
Cw138 xsw_q_gn xsw_q_gp 2.67133e-15
.ends culvert_core_iq
