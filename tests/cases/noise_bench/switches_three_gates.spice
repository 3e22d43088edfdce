* switching pair with a device on a third gate net, which the bench must refuse
.subckt culvert_switches lo_p lo_n if_p if_n x vlocm vss
*.PININFO lo_p:B lo_n:B if_p:B if_n:B x:B vlocm:B vss:B
XCCP lo_p gp sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
XCCN lo_n gn sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
XRLOP gp vlocm vss sky130_fd_pr__res_high_po W=1.41 L=11.8 mult=1 m=1
XRLON gn vlocm vss sky130_fd_pr__res_high_po W=1.41 L=11.8 mult=1 m=1
XM1 if_p gp x vss sky130_fd_pr__nfet_01v8_lvt L=0.2 W=20 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM2 if_n gn x vss sky130_fd_pr__nfet_01v8_lvt L=0.2 W=20 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM3 if_n gx x vss sky130_fd_pr__nfet_01v8_lvt L=0.2 W=20 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
CWX x vss 5f m=1
.ends
