v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -140 -60 140 -60 {}
L 4 140 -60 140 60 {}
L 4 140 60 -140 60 {}
L 4 -140 60 -140 -60 {}
L 4 -160 -30 -140 -30 {}
B 5 -162.5 -32.5 -157.5 -27.5 {name=lo_p dir=inout}
T {lo_p} -135 -34 0 0 0.2 0.2 {}
L 4 -160 -10 -140 -10 {}
B 5 -162.5 -12.5 -157.5 -7.5 {name=lo_n dir=inout}
T {lo_n} -135 -14 0 0 0.2 0.2 {}
L 4 140 -10 160 -10 {}
B 5 157.5 -12.5 162.5 -7.5 {name=if_p dir=inout}
T {if_p} 135 -14 0 1 0.2 0.2 {}
L 4 140 10 160 10 {}
B 5 157.5 7.5 162.5 12.5 {name=if_n dir=inout}
T {if_n} 135 6 0 1 0.2 0.2 {}
L 4 -160 30 -140 30 {}
B 5 -162.5 27.5 -157.5 32.5 {name=x dir=inout}
T {x} -135 26 0 0 0.2 0.2 {}
L 4 -160 10 -140 10 {}
B 5 -162.5 7.5 -157.5 12.5 {name=vlocm dir=inout}
T {vlocm} -135 6 0 0 0.2 0.2 {}
L 4 0 60 0 80 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {vss} 0 48 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} 140 -76 0 1 0.2 0.2 {}
