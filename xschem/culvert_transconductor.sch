v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -600 0 0 {name=p1 lab=rf_in}
C {devices/iopin.sym} 0 -570 0 0 {name=p2 lab=x}
C {devices/iopin.sym} 0 -540 0 0 {name=p3 lab=vgm}
C {devices/iopin.sym} 0 -510 0 0 {name=p4 lab=vss}
T {input network} 60 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -300 0 0 {name=CMATCH model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -330 0 0 {name=l1 lab=rf_in}
C {devices/lab_pin.sym} 100 -270 0 0 {name=l2 lab=vss}
T {1.7 pF sets the match near 200 ohm} 40 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -300 0 0 {name=CINA model=cap_mim_m3_1 W=21.9 L=21.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -330 0 0 {name=l3 lab=rf_in}
C {devices/lab_pin.sym} 300 -270 0 0 {name=l4 lab=g}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -300 0 0 {name=CINB model=cap_mim_m3_1 W=21.9 L=21.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -330 0 0 {name=l24 lab=rf_in}
C {devices/lab_pin.sym} 400 -270 0 0 {name=l25 lab=g}
T {2 pF in two halves, ten times the gate, kin near 0.96} 240 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 -300 0 0 {name=RG W=1.41 L=85 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -330 0 0 {name=l5 lab=vgm}
C {devices/lab_pin.sym} 500 -270 0 0 {name=l6 lab=g}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l7 lab=vss}
T {20 kohm, far above the 200 ohm match level} 440 -160 0 0 0.2 0.2 {}
T {transconductor} 660 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -300 0 0 {name=M3 W=72 L=0.5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -330 0 1 {name=l8 lab=x}
C {devices/lab_pin.sym} 700 -300 0 0 {name=l9 lab=g}
C {devices/lab_pin.sym} 740 -270 0 1 {name=l10 lab=s}
C {devices/lab_pin.sym} 740 -300 0 1 {name=l11 lab=vss}
T {120 uA at gm/Id near 17, twelve bias units} 660 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 -100 0 0 {name=RS1 W=1.41 L=1.66 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -130 0 0 {name=l12 lab=s}
C {devices/lab_pin.sym} 900 -70 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 -100 0 0 {name=RS2 W=1.41 L=1.66 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -130 0 0 {name=l15 lab=s}
C {devices/lab_pin.sym} 1000 -70 0 0 {name=l16 lab=vss}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l17 lab=vss}
T {two 660 ohm in parallel give Rs near 330 ohm,
(gm + gmb) Rs near 0.85} 860 -40 0 0 0.2 0.2 {}
