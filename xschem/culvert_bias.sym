v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -110 -60 110 -60 {}
L 4 110 -60 110 60 {}
L 4 110 60 -110 60 {}
L 4 -110 60 -110 -60 {}
L 4 0 -80 0 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
T {vdd} 0 -56 0 0 0.2 0.2 {hcenter=true}
L 4 0 60 0 80 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {vss} 0 48 0 0 0.2 0.2 {hcenter=true}
L 4 110 -20 130 -20 {}
B 5 127.5 -22.5 132.5 -17.5 {name=vgm dir=inout}
T {vgm} 105 -24 0 1 0.2 0.2 {}
L 4 110 0 130 0 {}
B 5 127.5 -2.5 132.5 2.5 {name=vlocm dir=inout}
T {vlocm} 105 -4 0 1 0.2 0.2 {}
L 4 110 20 130 20 {}
B 5 127.5 17.5 132.5 22.5 {name=vbias_test dir=inout}
T {vbias_test} 105 16 0 1 0.2 0.2 {}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} 110 -76 0 1 0.2 0.2 {}
