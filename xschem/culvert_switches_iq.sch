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
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -240 0 0 {name=CCP model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -270 0 0 {name=l1 lab=lo_p}
C {devices/lab_pin.sym} 100 -210 0 0 {name=l2 lab=gp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -240 0 0 {name=CCN model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -270 0 0 {name=l5 lab=lo_n}
C {devices/lab_pin.sym} 300 -210 0 0 {name=l6 lab=gn}
T {1.8 pF, nearly twice the single mixer's for twice its gate} 60 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 -240 0 0 {name=RLOP1 W=1.41 L=11.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -270 0 0 {name=l9 lab=vlocm}
C {devices/lab_pin.sym} 600 -210 0 0 {name=l10 lab=gp}
C {devices/lab_pin.sym} 580 -240 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 -240 0 0 {name=RLOP2 W=1.41 L=11.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -270 0 0 {name=l12 lab=vlocm}
C {devices/lab_pin.sym} 700 -210 0 0 {name=l13 lab=gp}
C {devices/lab_pin.sym} 680 -240 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 -240 0 0 {name=RLON1 W=1.41 L=11.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -270 0 0 {name=l15 lab=vlocm}
C {devices/lab_pin.sym} 800 -210 0 0 {name=l16 lab=gn}
C {devices/lab_pin.sym} 780 -240 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 -240 0 0 {name=RLON2 W=1.41 L=11.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -270 0 0 {name=l18 lab=vlocm}
C {devices/lab_pin.sym} 900 -210 0 0 {name=l19 lab=gn}
C {devices/lab_pin.sym} 880 -240 0 0 {name=l20 lab=vss}
T {1.3 kohm a gate, half of the single mixer's for twice its gate} 540 -160 0 0 0.2 0.2 {}
T {switching pairs} 1060 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -240 0 0 {name=M1A W=10 L=0.2 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 -270 0 1 {name=l21 lab=if_p}
C {devices/lab_pin.sym} 1080 -240 0 0 {name=l22 lab=gp}
C {devices/lab_pin.sym} 1120 -210 0 1 {name=l23 lab=x}
C {devices/lab_pin.sym} 1120 -240 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -240 0 0 {name=M1B W=10 L=0.2 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l25 lab=if_p}
C {devices/lab_pin.sym} 1180 -240 0 0 {name=l26 lab=gp}
C {devices/lab_pin.sym} 1220 -210 0 1 {name=l27 lab=x}
C {devices/lab_pin.sym} 1220 -240 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -240 0 0 {name=M1C W=10 L=0.2 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -270 0 1 {name=l29 lab=if_p}
C {devices/lab_pin.sym} 1280 -240 0 0 {name=l30 lab=gp}
C {devices/lab_pin.sym} 1320 -210 0 1 {name=l31 lab=x}
C {devices/lab_pin.sym} 1320 -240 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -240 0 0 {name=M1D W=10 L=0.2 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l33 lab=if_p}
C {devices/lab_pin.sym} 1380 -240 0 0 {name=l34 lab=gp}
C {devices/lab_pin.sym} 1420 -210 0 1 {name=l35 lab=x}
C {devices/lab_pin.sym} 1420 -240 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -240 0 0 {name=M2A W=10 L=0.2 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -270 0 1 {name=l37 lab=if_n}
C {devices/lab_pin.sym} 1480 -240 0 0 {name=l38 lab=gn}
C {devices/lab_pin.sym} 1520 -210 0 1 {name=l39 lab=x}
C {devices/lab_pin.sym} 1520 -240 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -240 0 0 {name=M2B W=10 L=0.2 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l41 lab=if_n}
C {devices/lab_pin.sym} 1580 -240 0 0 {name=l42 lab=gn}
C {devices/lab_pin.sym} 1620 -210 0 1 {name=l43 lab=x}
C {devices/lab_pin.sym} 1620 -240 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -240 0 0 {name=M2C W=10 L=0.2 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 -270 0 1 {name=l45 lab=if_n}
C {devices/lab_pin.sym} 1680 -240 0 0 {name=l46 lab=gn}
C {devices/lab_pin.sym} 1720 -210 0 1 {name=l47 lab=x}
C {devices/lab_pin.sym} 1720 -240 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -240 0 0 {name=M2D W=10 L=0.2 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -270 0 1 {name=l49 lab=if_n}
C {devices/lab_pin.sym} 1780 -240 0 0 {name=l50 lab=gn}
C {devices/lab_pin.sym} 1820 -210 0 1 {name=l51 lab=x}
C {devices/lab_pin.sym} 1820 -240 0 1 {name=l52 lab=vss}
T {each switch twice the single mixer's W L against the I to Q gain error,
as four units of two fingers for the common-centroid row} 1040 -160 0 0 0.2 0.2 {}
