v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -140 -40 140 -40 {}
L 4 140 -40 140 40 {}
L 4 140 40 -140 40 {}
L 4 -140 40 -140 -40 {}
L 4 -160 -10 -140 -10 {}
B 5 -162.5 -12.5 -157.5 -7.5 {name=rf_in dir=inout}
T {rf_in} -135 -14 0 0 0.2 0.2 {}
L 4 140 0 160 0 {}
B 5 157.5 -2.5 162.5 2.5 {name=x dir=inout}
T {x} 135 -4 0 1 0.2 0.2 {}
L 4 -160 10 -140 10 {}
B 5 -162.5 7.5 -157.5 12.5 {name=vgm dir=inout}
T {vgm} -135 6 0 0 0.2 0.2 {}
L 4 0 40 0 60 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {vss} 0 28 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} 140 -56 0 1 0.2 0.2 {}
