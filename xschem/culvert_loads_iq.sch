v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -570 0 0 {name=p2 lab=if_p}
C {devices/iopin.sym} 0 -540 0 0 {name=p3 lab=if_n}
C {devices/iopin.sym} 0 -510 0 0 {name=p4 lab=vss}
T {loads} 60 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 100 -240 0 0 {name=RLP1 W=1.41 L=35.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -270 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 100 -210 0 0 {name=l2 lab=mp}
C {devices/lab_pin.sym} 80 -240 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 -120 0 0 {name=RLP2 W=1.41 L=35.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -150 0 0 {name=l11 lab=mp}
C {devices/lab_pin.sym} 100 -90 0 0 {name=l12 lab=if_p}
C {devices/lab_pin.sym} 80 -120 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 -240 0 0 {name=RLN1 W=1.41 L=35.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -270 0 0 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 200 -210 0 0 {name=l5 lab=mn}
C {devices/lab_pin.sym} 180 -240 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 -120 0 0 {name=RLN2 W=1.41 L=35.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -150 0 0 {name=l14 lab=mn}
C {devices/lab_pin.sym} 200 -90 0 0 {name=l15 lab=if_n}
C {devices/lab_pin.sym} 180 -120 0 0 {name=l16 lab=vss}
T {16.6 kohm for 0.5 V at a mean of 30 uA,
w = 1.41 um like RB and Rs so the gain ratio holds,
two halves in series for the interdigitated array} 40 -40 0 0 0.2 0.2 {}
T {if filter} 460 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -240 0 0 {name=CFP model=cap_mim_m3_1 W=21.2 L=21.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -270 0 0 {name=l7 lab=if_p}
C {devices/lab_pin.sym} 500 -210 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -240 0 0 {name=CFN model=cap_mim_m3_1 W=21.2 L=21.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -270 0 0 {name=l9 lab=if_n}
C {devices/lab_pin.sym} 600 -210 0 0 {name=l10 lab=vss}
T {0.91 pF a side, half the single loads' filter against twice
their resistance, so the pole stays near 10 MHz} 440 -160 0 0 0.2 0.2 {}
