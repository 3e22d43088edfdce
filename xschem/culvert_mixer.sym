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
L 4 -120 -100 120 -100 {}
L 4 120 -100 120 100 {}
L 4 120 100 -120 100 {}
L 4 -120 100 -120 -100 {}
L 4 0 -120 0 -100 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
T {vdd} 0 -96 0 0 0.2 0.2 {hcenter=true}
L 4 0 100 0 120 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {vss} 0 88 0 0 0.2 0.2 {hcenter=true}
L 4 -140 -60 -120 -60 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=rf_in dir=inout}
T {rf_in} -115 -64 0 0 0.2 0.2 {}
L 4 -140 -40 -120 -40 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=lo_p dir=inout}
T {lo_p} -115 -44 0 0 0.2 0.2 {}
L 4 -140 -20 -120 -20 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=lo_n dir=inout}
T {lo_n} -115 -24 0 0 0.2 0.2 {}
L 4 120 -20 140 -20 {}
B 5 137.5 -22.5 142.5 -17.5 {name=if_p dir=inout}
T {if_p} 115 -24 0 1 0.2 0.2 {}
L 4 120 0 140 0 {}
B 5 137.5 -2.5 142.5 2.5 {name=if_n dir=inout}
T {if_n} 115 -4 0 1 0.2 0.2 {}
L 4 120 20 140 20 {}
B 5 137.5 17.5 142.5 22.5 {name=test_out dir=inout}
T {test_out} 115 16 0 1 0.2 0.2 {}
L 4 -140 0 -120 0 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=sel_0 dir=inout}
T {sel_0} -115 -4 0 0 0.2 0.2 {}
L 4 -140 20 -120 20 {}
B 5 -142.5 17.5 -137.5 22.5 {name=sel_1 dir=inout}
T {sel_1} -115 16 0 0 0.2 0.2 {}
L 4 -140 40 -120 40 {}
B 5 -142.5 37.5 -137.5 42.5 {name=sel_2 dir=inout}
T {sel_2} -115 36 0 0 0.2 0.2 {}
L 4 -140 60 -120 60 {}
B 5 -142.5 57.5 -137.5 62.5 {name=sel_3 dir=inout}
T {sel_3} -115 56 0 0 0.2 0.2 {}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} 120 -116 0 1 0.2 0.2 {}
