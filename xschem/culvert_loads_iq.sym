v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -110 -50 110 -50 {}
L 4 110 -50 110 50 {}
L 4 110 50 -110 50 {}
L 4 -110 50 -110 -50 {}
L 4 0 -70 0 -50 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
T {vdd} 0 -46 0 0 0.2 0.2 {hcenter=true}
L 4 110 -10 130 -10 {}
B 5 127.5 -12.5 132.5 -7.5 {name=if_p dir=inout}
T {if_p} 105 -14 0 1 0.2 0.2 {}
L 4 110 10 130 10 {}
B 5 127.5 7.5 132.5 12.5 {name=if_n dir=inout}
T {if_n} 105 6 0 1 0.2 0.2 {}
L 4 0 50 0 70 {}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {vss} 0 38 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} 110 -66 0 1 0.2 0.2 {}
