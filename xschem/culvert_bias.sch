v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -800 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -770 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 0 -740 0 0 {name=p3 lab=vgm}
C {devices/iopin.sym} 0 -710 0 0 {name=p4 lab=vlocm}
C {devices/iopin.sym} 0 -680 0 0 {name=p5 lab=vbias_test}
T {beta multiplier, K = 4} 60 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -500 0 0 {name=MP1 W=16 L=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -530 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 80 -500 0 0 {name=l2 lab=pb}
C {devices/lab_pin.sym} 120 -470 0 1 {name=l3 lab=nb1}
C {devices/lab_pin.sym} 120 -500 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -500 0 0 {name=MP2 W=16 L=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -530 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l6 lab=pb}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l7 lab=pb}
C {devices/lab_pin.sym} 320 -500 0 1 {name=l8 lab=vdd}
T {10 uA a branch; L = 4 um keeps the mirror error under 1 %} 60 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -300 0 0 {name=MREF W=24 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -330 0 1 {name=l9 lab=nb1}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l10 lab=nb1}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l12 lab=vss}
T {M3's current density at 48 um2, for 2 % current sigma} 40 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=MK W=96 L=2 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l13 lab=pb}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l14 lab=nb1}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l15 lab=nrb}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l16 lab=vss}
T {four units} 340 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 220 -130 0 0 {name=RB1 W=1.41 L=1.66 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 -160 0 0 {name=l200 lab=nrb}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l201 lab=rb2}
C {devices/lab_pin.sym} 200 -130 0 0 {name=l202 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 -130 0 0 {name=RB2 W=1.41 L=1.66 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -160 0 0 {name=l203 lab=rb2}
C {devices/lab_pin.sym} 300 -100 0 0 {name=l204 lab=rb3}
C {devices/lab_pin.sym} 280 -130 0 0 {name=l205 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 380 -130 0 0 {name=RB3 W=1.41 L=1.66 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 -160 0 0 {name=l206 lab=rb3}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l207 lab=rb4}
C {devices/lab_pin.sym} 360 -130 0 0 {name=l208 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 460 -130 0 0 {name=RB4 W=1.41 L=1.66 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 -160 0 0 {name=l209 lab=rb4}
C {devices/lab_pin.sym} 460 -100 0 0 {name=l210 lab=rb5}
C {devices/lab_pin.sym} 440 -130 0 0 {name=l211 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 220 30 0 0 {name=RB5 W=1.41 L=1.66 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 0 0 0 {name=l212 lab=rb5}
C {devices/lab_pin.sym} 220 60 0 0 {name=l213 lab=rb6}
C {devices/lab_pin.sym} 200 30 0 0 {name=l214 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 30 0 0 {name=RB6 W=1.41 L=1.66 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 0 0 0 {name=l215 lab=rb6}
C {devices/lab_pin.sym} 300 60 0 0 {name=l216 lab=rb7}
C {devices/lab_pin.sym} 280 30 0 0 {name=l217 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 380 30 0 0 {name=RB7 W=1.41 L=1.66 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 0 0 0 {name=l218 lab=rb7}
C {devices/lab_pin.sym} 380 60 0 0 {name=l219 lab=rb8}
C {devices/lab_pin.sym} 360 30 0 0 {name=l220 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 460 30 0 0 {name=RB8 W=1.41 L=1.66 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 0 0 0 {name=l221 lab=rb8}
C {devices/lab_pin.sym} 460 60 0 0 {name=l222 lab=vss}
C {devices/lab_pin.sym} 440 30 0 0 {name=l223 lab=vss}
T {5.28 kohm sets 10.2 uA at tt, gm of the unit against RB} 200 -60 0 0 0.2 0.2 {}
T {eight units of RRG's length in series, so RB and RRG share one
resistor array unit by unit; 5.28 kohm at tt against 5.34 kohm
for the single 22 um resistor it replaces, 1.4 % more current} 200 90 0 0 0.2 0.2 {}
T {start-up} 560 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -500 0 0 {name=MSP1 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -530 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l22 lab=st1}
C {devices/lab_pin.sym} 620 -500 0 1 {name=l23 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MSP2 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l79 lab=st1}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l80 lab=vss}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l81 lab=st}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l82 lab=vdd}
T {two in series for 0.4 to 1.1 uA; a single L = 20 um
device has no valid model bin at ss} 660 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=MSD W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l24 lab=st}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l25 lab=nb1}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l27 lab=vss}
T {sinks a sixth of the loop current, so st falls
once the loop is past a quarter of nominal} 560 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=MSU W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l29 lab=st}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l30 lab=nb1}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l31 lab=vss}
T {feeds nb1 while the loop is dead,
not only on a supply edge} 760 -230 0 0 0.2 0.2 {}
T {vgm replica, M3 and Rs at 1/16} 1060 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -500 0 0 {name=MP3 W=12 L=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -530 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 1080 -500 0 0 {name=l33 lab=pb}
C {devices/lab_pin.sym} 1120 -470 0 1 {name=l34 lab=vgm}
C {devices/lab_pin.sym} 1120 -500 0 1 {name=l35 lab=vdd}
T {7.5 uA} 1140 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -300 0 0 {name=MRG W=4.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -330 0 1 {name=l36 lab=vgm}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l37 lab=vgm}
C {devices/lab_pin.sym} 1120 -270 0 1 {name=l38 lab=nrg1}
C {devices/lab_pin.sym} 1120 -300 0 1 {name=l39 lab=vss}
T {half a finger of M3} 1140 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -200 0 0 {name=RRG1 W=1.41 L=1.66 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -230 0 0 {name=l40 lab=nrg1}
C {devices/lab_pin.sym} 1300 -170 0 0 {name=l41 lab=nrg2}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 -200 0 0 {name=RRG2 W=1.41 L=1.66 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -230 0 0 {name=l43 lab=nrg2}
C {devices/lab_pin.sym} 1400 -170 0 0 {name=l44 lab=nrg3}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 -200 0 0 {name=RRG3 W=1.41 L=1.66 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -230 0 0 {name=l46 lab=nrg3}
C {devices/lab_pin.sym} 1500 -170 0 0 {name=l47 lab=nrg4}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 -200 0 0 {name=RRG4 W=1.41 L=1.66 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -230 0 0 {name=l49 lab=nrg4}
C {devices/lab_pin.sym} 1600 -170 0 0 {name=l50 lab=nrg5}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 0 0 0 {name=RRG5 W=1.41 L=1.66 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l95 lab=nrg5}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l96 lab=nrg6}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l97 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 0 0 0 {name=RRG6 W=1.41 L=1.66 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l98 lab=nrg6}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l99 lab=nrg7}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=RRG7 W=1.41 L=1.66 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l101 lab=nrg7}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l102 lab=nrg8}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l103 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=RRG8 W=1.41 L=1.66 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l104 lab=nrg8}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l105 lab=vss}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l106 lab=vss}
T {eight Rs units in series, 16 Rs with the same heads} 1260 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -300 0 0 {name=CDGM model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -330 0 0 {name=l52 lab=vgm}
C {devices/lab_pin.sym} 1800 -270 0 0 {name=l53 lab=vss}
T {0.5 pF decoupling} 1760 -230 0 0 0.2 0.2 {}
T {vlocm, switch replica on the x level} 60 -1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -1000 0 0 {name=MP4 W=12 L=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -1030 0 1 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 80 -1000 0 0 {name=l55 lab=pb}
C {devices/lab_pin.sym} 120 -970 0 1 {name=l56 lab=vlocm}
C {devices/lab_pin.sym} 120 -1000 0 1 {name=l57 lab=vdd}
T {7.5 uA} 140 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -1000 0 0 {name=MRS W=2.5 L=0.2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -1030 0 1 {name=l58 lab=vlocm}
C {devices/lab_pin.sym} 280 -1000 0 0 {name=l59 lab=vlocm}
C {devices/lab_pin.sym} 320 -970 0 1 {name=l60 lab=xr}
C {devices/lab_pin.sym} 320 -1000 0 1 {name=l61 lab=vss}
T {a switch at its 60 uA balance density} 260 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 -1000 0 0 {name=RX1 W=1.41 L=85 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -1030 0 0 {name=l62 lab=xr}
C {devices/lab_pin.sym} 500 -970 0 0 {name=l63 lab=xr2}
C {devices/lab_pin.sym} 480 -1000 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 -1000 0 0 {name=RX2 W=1.41 L=85 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -1030 0 0 {name=l84 lab=xr2}
C {devices/lab_pin.sym} 600 -970 0 0 {name=l85 lab=vss}
C {devices/lab_pin.sym} 580 -1000 0 0 {name=l86 lab=vss}
T {40 kohm in two, x near 0.3 V at balance and PTAT like the drain need of M3} 440 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -1000 0 0 {name=CDLO model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -1030 0 0 {name=l65 lab=vlocm}
C {devices/lab_pin.sym} 800 -970 0 0 {name=l66 lab=vss}
T {0.5 pF decoupling} 760 -930 0 0 0.2 0.2 {}
T {vbias_test, outside the loop} 1060 -1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -1000 0 0 {name=MP5 W=19.2 L=4 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -1030 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1080 -1000 0 0 {name=l68 lab=pb}
C {devices/lab_pin.sym} 1120 -970 0 1 {name=l69 lab=vbias_test}
C {devices/lab_pin.sym} 1120 -1000 0 1 {name=l70 lab=vdd}
T {12 uA settles the 100 pF pin in time} 1140 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -1000 0 0 {name=MBT W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -1030 0 1 {name=l71 lab=vbias_test}
C {devices/lab_pin.sym} 1280 -1000 0 0 {name=l72 lab=vbias_test}
C {devices/lab_pin.sym} 1320 -970 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 1320 -1000 0 1 {name=l74 lab=vss}
