v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -600 0 0 {name=p1 lab=lo_p}
C {devices/iopin.sym} 0 -570 0 0 {name=p2 lab=lo_n}
C {devices/iopin.sym} 0 -540 0 0 {name=p3 lab=if_p}
C {devices/iopin.sym} 0 -510 0 0 {name=p4 lab=if_n}
C {devices/iopin.sym} 0 -480 0 0 {name=p5 lab=x}
C {devices/iopin.sym} 0 -450 0 0 {name=p6 lab=vlocm}
C {devices/iopin.sym} 0 -420 0 0 {name=p7 lab=vss}
T {lo coupling} 60 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -240 0 0 {name=CCP model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -270 0 0 {name=l1 lab=lo_p}
C {devices/lab_pin.sym} 100 -210 0 0 {name=l2 lab=gp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -240 0 0 {name=CCN model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -270 0 0 {name=l3 lab=lo_n}
C {devices/lab_pin.sym} 200 -210 0 0 {name=l4 lab=gn}
T {1 pF, fifty times the gate} 60 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -240 0 0 {name=RLOP W=1.41 L=11.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -270 0 0 {name=l5 lab=vlocm}
C {devices/lab_pin.sym} 400 -210 0 0 {name=l6 lab=gp}
C {devices/lab_pin.sym} 380 -240 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 -240 0 0 {name=RLON W=1.41 L=11.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -270 0 0 {name=l8 lab=vlocm}
C {devices/lab_pin.sym} 500 -210 0 0 {name=l9 lab=gn}
C {devices/lab_pin.sym} 480 -240 0 0 {name=l10 lab=vss}
T {3 kohm at most, its noise moves the switching instants} 340 -160 0 0 0.2 0.2 {}
T {switching pair} 660 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -240 0 0 {name=M1A W=10 L=0.2 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l11 lab=if_p}
C {devices/lab_pin.sym} 680 -240 0 0 {name=l12 lab=gp}
C {devices/lab_pin.sym} 720 -210 0 1 {name=l13 lab=x}
C {devices/lab_pin.sym} 720 -240 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -240 0 0 {name=M1B W=10 L=0.2 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l15 lab=if_p}
C {devices/lab_pin.sym} 780 -240 0 0 {name=l16 lab=gp}
C {devices/lab_pin.sym} 820 -210 0 1 {name=l17 lab=x}
C {devices/lab_pin.sym} 820 -240 0 1 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -240 0 0 {name=M2A W=10 L=0.2 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l19 lab=if_n}
C {devices/lab_pin.sym} 880 -240 0 0 {name=l20 lab=gn}
C {devices/lab_pin.sym} 920 -210 0 1 {name=l21 lab=x}
C {devices/lab_pin.sym} 920 -240 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -240 0 0 {name=M2B W=10 L=0.2 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l23 lab=if_n}
C {devices/lab_pin.sym} 980 -240 0 0 {name=l24 lab=gn}
C {devices/lab_pin.sym} 1020 -210 0 1 {name=l25 lab=x}
C {devices/lab_pin.sym} 1020 -240 0 1 {name=l26 lab=vss}
T {60 uA each in moderate inversion for a window under 0.15 V,
W L of 4 um2 for offset, short L keeps Cp low,
each switch in two halves for the common-centroid row} 640 -160 0 0 0.2 0.2 {}
