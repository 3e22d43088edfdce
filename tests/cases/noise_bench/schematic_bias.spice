* culvert_bias as xschem writes it
.subckt culvert_bias vdd vss vgm vlocm vbias_test
*.PININFO vdd:B vss:B vgm:B vlocm:B vbias_test:B
XMP1 nb1 pb vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=16 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMP2 pb pb vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=16 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMREF nb1 nb1 vss vss sky130_fd_pr__nfet_01v8 L=2 W=24 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMK pb nb1 nrb vss sky130_fd_pr__nfet_01v8 L=2 W=96 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XRB vss nrb vss sky130_fd_pr__res_high_po W=1.41 L=22 mult=1 m=1
XMSP1 st1 vss vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMSP2 st vss st1 vdd sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMSD st nb1 vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMSU vdd st nb1 vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMP3 vgm pb vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=12 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMRG vgm vgm nrg1 vss sky130_fd_pr__nfet_01v8 L=0.5 W=4.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XRRG1 nrg2 nrg1 vss sky130_fd_pr__res_high_po W=1.41 L=1.66 mult=1 m=1
XRRG2 nrg3 nrg2 vss sky130_fd_pr__res_high_po W=1.41 L=1.66 mult=1 m=1
XRRG3 nrg4 nrg3 vss sky130_fd_pr__res_high_po W=1.41 L=1.66 mult=1 m=1
XRRG4 nrg5 nrg4 vss sky130_fd_pr__res_high_po W=1.41 L=1.66 mult=1 m=1
XRRG5 nrg6 nrg5 vss sky130_fd_pr__res_high_po W=1.41 L=1.66 mult=1 m=1
XRRG6 nrg7 nrg6 vss sky130_fd_pr__res_high_po W=1.41 L=1.66 mult=1 m=1
XRRG7 nrg8 nrg7 vss sky130_fd_pr__res_high_po W=1.41 L=1.66 mult=1 m=1
XRRG8 vss nrg8 vss sky130_fd_pr__res_high_po W=1.41 L=1.66 mult=1 m=1
XCDGM vgm vss sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 m=1
XMP4 vlocm pb vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=12 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMRS vlocm vlocm xr vss sky130_fd_pr__nfet_01v8_lvt L=0.2 W=2.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XRX1 xr2 xr vss sky130_fd_pr__res_high_po W=1.41 L=85 mult=1 m=1
XRX2 vss xr2 vss sky130_fd_pr__res_high_po W=1.41 L=85 mult=1 m=1
XCDLO vlocm vss sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 m=1
XMP5 vbias_test pb vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=19.2 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMBT vbias_test vbias_test vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
CWPB pb vss 5f m=1
CWNB nb1 vss 5f m=1
.ends
