* stand-in quadrature core: the transconductor of the single core's schematic, one culvert_switches_iq a
* branch with four two-finger units a side, and one culvert_loads_iq a branch with each load in two halves,
* with the mixer's ports as spice/culvert_mixer_iq.spice has them

.subckt culvert_core_iq vdd vss rf_in lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n vgm vlocm x
xgm rf_in x vgm vss culvert_transconductor
xsw_i lo_i_p lo_i_n if_i_p if_i_n x vlocm vss culvert_switches_iq
xsw_q lo_q_p lo_q_n if_q_p if_q_n x vlocm vss culvert_switches_iq
xload_i vdd if_i_p if_i_n vss culvert_loads_iq
xload_q vdd if_q_p if_q_n vss culvert_loads_iq
.ends culvert_core_iq

.subckt culvert_switches_iq lo_p lo_n if_p if_n x vlocm vss
XCCP lo_p gp sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XCCN lo_n gn sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XRLOP1 gp vlocm vss sky130_fd_pr__res_high_po W=1.41 L=11.8 mult=1 m=1
XRLOP2 gp vlocm vss sky130_fd_pr__res_high_po W=1.41 L=11.8 mult=1 m=1
XRLON1 gn vlocm vss sky130_fd_pr__res_high_po W=1.41 L=11.8 mult=1 m=1
XRLON2 gn vlocm vss sky130_fd_pr__res_high_po W=1.41 L=11.8 mult=1 m=1
XM1A if_p gp x vss sky130_fd_pr__nfet_01v8_lvt L=0.2 W=10 nf=2 ad=1.45 as=2.175 pd=10.58 ps=15.87 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XM1B if_p gp x vss sky130_fd_pr__nfet_01v8_lvt L=0.2 W=10 nf=2 ad=1.45 as=2.175 pd=10.58 ps=15.87 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XM1C if_p gp x vss sky130_fd_pr__nfet_01v8_lvt L=0.2 W=10 nf=2 ad=1.45 as=2.175 pd=10.58 ps=15.87 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XM1D if_p gp x vss sky130_fd_pr__nfet_01v8_lvt L=0.2 W=10 nf=2 ad=1.45 as=2.175 pd=10.58 ps=15.87 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XM2A if_n gn x vss sky130_fd_pr__nfet_01v8_lvt L=0.2 W=10 nf=2 ad=1.45 as=2.175 pd=10.58 ps=15.87 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XM2B if_n gn x vss sky130_fd_pr__nfet_01v8_lvt L=0.2 W=10 nf=2 ad=1.45 as=2.175 pd=10.58 ps=15.87 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XM2C if_n gn x vss sky130_fd_pr__nfet_01v8_lvt L=0.2 W=10 nf=2 ad=1.45 as=2.175 pd=10.58 ps=15.87 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XM2D if_n gn x vss sky130_fd_pr__nfet_01v8_lvt L=0.2 W=10 nf=2 ad=1.45 as=2.175 pd=10.58 ps=15.87 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
.ends culvert_switches_iq

.subckt culvert_loads_iq vdd if_p if_n vss
XRLP1 mp vdd vss sky130_fd_pr__res_high_po W=1.41 L=35.4 mult=1 m=1
XRLP2 if_p mp vss sky130_fd_pr__res_high_po W=1.41 L=35.4 mult=1 m=1
XRLN1 mn vdd vss sky130_fd_pr__res_high_po W=1.41 L=35.4 mult=1 m=1
XRLN2 if_n mn vss sky130_fd_pr__res_high_po W=1.41 L=35.4 mult=1 m=1
XCFP if_p vss sky130_fd_pr__cap_mim_m3_1 W=21.2 L=21.2 MF=1 m=1
XCFN if_n vss sky130_fd_pr__cap_mim_m3_1 W=21.2 L=21.2 MF=1 m=1
.ends culvert_loads_iq

.subckt culvert_mixer_iq vdd vss rf_in lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n test_out
+ sel_0 sel_1 sel_2 sel_3 sel_4 sel_5
xcore vdd vss rf_in lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n vgm vlocm x culvert_core_iq
xbias vdd vss vgm vlocm vbias_test culvert_bias
xmux vdd vss x if_i_p if_i_n vbias_test sel_0 sel_1 sel_2 sel_5 test_out culvert_test_mux
xmux_q vdd vss vss if_q_p if_q_n vss vss sel_3 sel_4 vss test_out culvert_test_mux
.ends culvert_mixer_iq
