v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
default_schematic=ignore
}
V {}
S {}
E {}
L 4 -140 -140 140 -140 {}
L 4 140 -140 140 140 {}
L 4 140 140 -140 140 {}
L 4 -140 140 -140 -140 {}
L 4 0 -160 0 -140 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
T {vdd} 0 -136 0 0 0.2 0.2 {hcenter=true}
L 4 0 140 0 160 {}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
T {vss} 0 128 0 0 0.2 0.2 {hcenter=true}
L 4 -160 -100 -140 -100 {}
B 5 -162.5 -102.5 -157.5 -97.5 {name=rf_in dir=inout}
T {rf_in} -135 -104 0 0 0.2 0.2 {}
L 4 -160 -80 -140 -80 {}
B 5 -162.5 -82.5 -157.5 -77.5 {name=lo_i_p dir=inout}
T {lo_i_p} -135 -84 0 0 0.2 0.2 {}
L 4 -160 -60 -140 -60 {}
B 5 -162.5 -62.5 -157.5 -57.5 {name=lo_i_n dir=inout}
T {lo_i_n} -135 -64 0 0 0.2 0.2 {}
L 4 -160 -40 -140 -40 {}
B 5 -162.5 -42.5 -157.5 -37.5 {name=lo_q_p dir=inout}
T {lo_q_p} -135 -44 0 0 0.2 0.2 {}
L 4 -160 -20 -140 -20 {}
B 5 -162.5 -22.5 -157.5 -17.5 {name=lo_q_n dir=inout}
T {lo_q_n} -135 -24 0 0 0.2 0.2 {}
L 4 140 -40 160 -40 {}
B 5 157.5 -42.5 162.5 -37.5 {name=if_i_p dir=inout}
T {if_i_p} 135 -44 0 1 0.2 0.2 {}
L 4 140 -20 160 -20 {}
B 5 157.5 -22.5 162.5 -17.5 {name=if_i_n dir=inout}
T {if_i_n} 135 -24 0 1 0.2 0.2 {}
L 4 140 0 160 0 {}
B 5 157.5 -2.5 162.5 2.5 {name=if_q_p dir=inout}
T {if_q_p} 135 -4 0 1 0.2 0.2 {}
L 4 140 20 160 20 {}
B 5 157.5 17.5 162.5 22.5 {name=if_q_n dir=inout}
T {if_q_n} 135 16 0 1 0.2 0.2 {}
L 4 140 40 160 40 {}
B 5 157.5 37.5 162.5 42.5 {name=test_out dir=inout}
T {test_out} 135 36 0 1 0.2 0.2 {}
L 4 -160 0 -140 0 {}
B 5 -162.5 -2.5 -157.5 2.5 {name=sel_0 dir=inout}
T {sel_0} -135 -4 0 0 0.2 0.2 {}
L 4 -160 20 -140 20 {}
B 5 -162.5 17.5 -157.5 22.5 {name=sel_1 dir=inout}
T {sel_1} -135 16 0 0 0.2 0.2 {}
L 4 -160 40 -140 40 {}
B 5 -162.5 37.5 -157.5 42.5 {name=sel_2 dir=inout}
T {sel_2} -135 36 0 0 0.2 0.2 {}
L 4 -160 60 -140 60 {}
B 5 -162.5 57.5 -157.5 62.5 {name=sel_3 dir=inout}
T {sel_3} -135 56 0 0 0.2 0.2 {}
L 4 -160 80 -140 80 {}
B 5 -162.5 77.5 -157.5 82.5 {name=sel_4 dir=inout}
T {sel_4} -135 76 0 0 0.2 0.2 {}
L 4 -160 100 -140 100 {}
B 5 -162.5 97.5 -157.5 102.5 {name=sel_5 dir=inout}
T {sel_5} -135 96 0 0 0.2 0.2 {}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} 140 -156 0 1 0.2 0.2 {}
