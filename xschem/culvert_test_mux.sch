v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -760 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -730 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 0 -700 0 0 {name=p3 lab=x}
C {devices/iopin.sym} 0 -670 0 0 {name=p4 lab=if_p}
C {devices/iopin.sym} 0 -640 0 0 {name=p5 lab=if_n}
C {devices/iopin.sym} 0 -610 0 0 {name=p6 lab=vbias_test}
C {devices/iopin.sym} 0 -580 0 0 {name=p7 lab=sel_0}
C {devices/iopin.sym} 0 -550 0 0 {name=p8 lab=sel_1}
C {devices/iopin.sym} 0 -520 0 0 {name=p9 lab=sel_2}
C {devices/iopin.sym} 0 -490 0 0 {name=p10 lab=sel_3}
C {devices/iopin.sym} 0 -460 0 0 {name=p11 lab=test_out}
T {x channel} 160 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 200 -300 0 0 {name=RX W=0.35 L=13.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -330 0 0 {name=l1 lab=x}
C {devices/lab_pin.sym} 200 -270 0 0 {name=l2 lab=x_mux}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l3 lab=vss}
T {14 kohm at tt, 15 kohm at ss_cold, six times the
gate, so the LO ripple at x falls here and not across
the gate. No larger, for settling from vdd at ss_cold.
Minimum width, since its own capacitance adds to Cp} 120 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=MN0 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l4 lab=x_mux}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l5 lab=sel_0}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l6 lab=test_out}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l7 lab=vss}
T {2.4 kohm at 0.45 V, ss_cold} 360 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -300 0 0 {name=MP0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -330 0 1 {name=l8 lab=x_mux}
C {devices/lab_pin.sym} 540 -300 0 0 {name=l9 lab=sel_0_n}
C {devices/lab_pin.sym} 580 -270 0 1 {name=l10 lab=test_out}
C {devices/lab_pin.sym} 580 -300 0 1 {name=l11 lab=vdd}
T {minimum, off at x, helps only
from a pin near vdd} 520 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MD0 W=0.42 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l12 lab=sel_0}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l15 lab=vss}
T {pull-down, 4 to 7 uA from a
select held high} 140 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MNI0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l16 lab=sel_0_n}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l17 lab=sel_0}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l19 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 560 -100 0 0 {name=MPI0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -130 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 540 -100 0 0 {name=l21 lab=sel_0}
C {devices/lab_pin.sym} 580 -70 0 1 {name=l22 lab=sel_0_n}
C {devices/lab_pin.sym} 580 -100 0 1 {name=l23 lab=vdd}
T {local inverter, minimum size} 380 -40 0 0 0.2 0.2 {}
T {if_p channel} 860 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -300 0 0 {name=MN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -330 0 1 {name=l24 lab=if_p}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l25 lab=sel_1}
C {devices/lab_pin.sym} 1120 -270 0 1 {name=l26 lab=test_out}
C {devices/lab_pin.sym} 1120 -300 0 1 {name=l27 lab=vss}
T {minimum, conducts only at fast
corners at the IF level} 1040 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 -300 0 0 {name=MP1 W=5 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 -330 0 1 {name=l28 lab=if_p}
C {devices/lab_pin.sym} 1240 -300 0 0 {name=l29 lab=sel_1_n}
C {devices/lab_pin.sym} 1280 -270 0 1 {name=l30 lab=test_out}
C {devices/lab_pin.sym} 1280 -300 0 1 {name=l31 lab=vdd}
T {lvt, 3.4 kohm at 0.95 V, ss_cold.
No larger, to keep leakage and
capacitance off the IF node} 1220 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=MD1 W=0.42 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l32 lab=sel_1}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l35 lab=vss}
T {pull-down} 860 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=MNI1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -130 0 1 {name=l36 lab=sel_1_n}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l37 lab=sel_1}
C {devices/lab_pin.sym} 1120 -70 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 1120 -100 0 1 {name=l39 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -100 0 0 {name=MPI1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -130 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 1240 -100 0 0 {name=l41 lab=sel_1}
C {devices/lab_pin.sym} 1280 -70 0 1 {name=l42 lab=sel_1_n}
C {devices/lab_pin.sym} 1280 -100 0 1 {name=l43 lab=vdd}
T {local inverter} 1080 -40 0 0 0.2 0.2 {}
T {if_n channel} 1560 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -300 0 0 {name=MN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -330 0 1 {name=l44 lab=if_n}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l45 lab=sel_2}
C {devices/lab_pin.sym} 1820 -270 0 1 {name=l46 lab=test_out}
C {devices/lab_pin.sym} 1820 -300 0 1 {name=l47 lab=vss}
T {as MN1} 1740 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 -300 0 0 {name=MP2 W=5 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1980 -330 0 1 {name=l48 lab=if_n}
C {devices/lab_pin.sym} 1940 -300 0 0 {name=l49 lab=sel_2_n}
C {devices/lab_pin.sym} 1980 -270 0 1 {name=l50 lab=test_out}
C {devices/lab_pin.sym} 1980 -300 0 1 {name=l51 lab=vdd}
T {as MP1, equal loading on both
IF nodes} 1920 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=MD2 W=0.42 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l52 lab=sel_2}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1620 -70 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=l55 lab=vss}
T {pull-down} 1560 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -100 0 0 {name=MNI2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -130 0 1 {name=l56 lab=sel_2_n}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l57 lab=sel_2}
C {devices/lab_pin.sym} 1820 -70 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 1820 -100 0 1 {name=l59 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1960 -100 0 0 {name=MPI2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -130 0 1 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 1940 -100 0 0 {name=l61 lab=sel_2}
C {devices/lab_pin.sym} 1980 -70 0 1 {name=l62 lab=sel_2_n}
C {devices/lab_pin.sym} 1980 -100 0 1 {name=l63 lab=vdd}
T {local inverter} 1780 -40 0 0 0.2 0.2 {}
T {vbias_test channel} 2260 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 -300 0 0 {name=MN3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 -330 0 1 {name=l64 lab=vbias_test}
C {devices/lab_pin.sym} 2480 -300 0 0 {name=l65 lab=sel_3}
C {devices/lab_pin.sym} 2520 -270 0 1 {name=l66 lab=test_out}
C {devices/lab_pin.sym} 2520 -300 0 1 {name=l67 lab=vss}
T {lvt, 1.2 kohm at 0.6 V, ss_cold} 2440 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2660 -300 0 0 {name=MP3 W=6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2680 -330 0 1 {name=l68 lab=vbias_test}
C {devices/lab_pin.sym} 2640 -300 0 0 {name=l69 lab=sel_3_n}
C {devices/lab_pin.sym} 2680 -270 0 1 {name=l70 lab=test_out}
C {devices/lab_pin.sym} 2680 -300 0 1 {name=l71 lab=vdd}
T {lvt, carries the top of the range at ss_cold,
where the nfet has lost its overdrive. The gate
stays under 3.8 kohm from 0.6 to 0.9 V} 2620 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -100 0 0 {name=MD3 W=0.42 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -130 0 1 {name=l72 lab=sel_3}
C {devices/lab_pin.sym} 2280 -100 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 2320 -70 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 2320 -100 0 1 {name=l75 lab=vss}
T {pull-down} 2260 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -100 0 0 {name=MNI3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -130 0 1 {name=l76 lab=sel_3_n}
C {devices/lab_pin.sym} 2480 -100 0 0 {name=l77 lab=sel_3}
C {devices/lab_pin.sym} 2520 -70 0 1 {name=l78 lab=vss}
C {devices/lab_pin.sym} 2520 -100 0 1 {name=l79 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2660 -100 0 0 {name=MPI3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2680 -130 0 1 {name=l80 lab=vdd}
C {devices/lab_pin.sym} 2640 -100 0 0 {name=l81 lab=sel_3}
C {devices/lab_pin.sym} 2680 -70 0 1 {name=l82 lab=sel_3_n}
C {devices/lab_pin.sym} 2680 -100 0 1 {name=l83 lab=vdd}
T {local inverter} 2480 -40 0 0 0.2 0.2 {}
