v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -60 120 -60 {}
L 4 120 -60 120 60 {}
L 4 120 60 -120 60 {}
L 4 -120 60 -120 -60 {}
L 4 -140 -30 -120 -30 {}
B 5 -142.5 -32.5 -137.5 -27.5 {name=lo_p dir=inout}
T {lo_p} -115 -34 0 0 0.2 0.2 {}
L 4 -140 -10 -120 -10 {}
B 5 -142.5 -12.5 -137.5 -7.5 {name=lo_n dir=inout}
T {lo_n} -115 -14 0 0 0.2 0.2 {}
L 4 120 -10 140 -10 {}
B 5 137.5 -12.5 142.5 -7.5 {name=if_p dir=inout}
T {if_p} 115 -14 0 1 0.2 0.2 {}
L 4 120 10 140 10 {}
B 5 137.5 7.5 142.5 12.5 {name=if_n dir=inout}
T {if_n} 115 6 0 1 0.2 0.2 {}
L 4 -140 30 -120 30 {}
B 5 -142.5 27.5 -137.5 32.5 {name=x dir=inout}
T {x} -115 26 0 0 0.2 0.2 {}
L 4 -140 10 -120 10 {}
B 5 -142.5 7.5 -137.5 12.5 {name=vlocm dir=inout}
T {vlocm} -115 6 0 0 0.2 0.2 {}
L 4 0 60 0 80 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {vss} 0 48 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} 120 -76 0 1 0.2 0.2 {}
