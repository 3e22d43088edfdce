v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -150 -110 150 -110 {}
L 4 150 -110 150 110 {}
L 4 150 110 -150 110 {}
L 4 -150 110 -150 -110 {}
L 4 0 -130 0 -110 {}
B 5 -2.5 -132.5 2.5 -127.5 {name=vdd dir=inout}
T {vdd} 0 -106 0 0 0.2 0.2 {hcenter=true}
L 4 0 110 0 130 {}
B 5 -2.5 127.5 2.5 132.5 {name=vss dir=inout}
T {vss} 0 98 0 0 0.2 0.2 {hcenter=true}
L 4 -170 -70 -150 -70 {}
B 5 -172.5 -72.5 -167.5 -67.5 {name=x dir=inout}
T {x} -145 -74 0 0 0.2 0.2 {}
L 4 -170 -50 -150 -50 {}
B 5 -172.5 -52.5 -167.5 -47.5 {name=if_p dir=inout}
T {if_p} -145 -54 0 0 0.2 0.2 {}
L 4 -170 -30 -150 -30 {}
B 5 -172.5 -32.5 -167.5 -27.5 {name=if_n dir=inout}
T {if_n} -145 -34 0 0 0.2 0.2 {}
L 4 -170 -10 -150 -10 {}
B 5 -172.5 -12.5 -167.5 -7.5 {name=vbias_test dir=inout}
T {vbias_test} -145 -14 0 0 0.2 0.2 {}
L 4 -170 10 -150 10 {}
B 5 -172.5 7.5 -167.5 12.5 {name=sel_0 dir=inout}
T {sel_0} -145 6 0 0 0.2 0.2 {}
L 4 -170 30 -150 30 {}
B 5 -172.5 27.5 -167.5 32.5 {name=sel_1 dir=inout}
T {sel_1} -145 26 0 0 0.2 0.2 {}
L 4 -170 50 -150 50 {}
B 5 -172.5 47.5 -167.5 52.5 {name=sel_2 dir=inout}
T {sel_2} -145 46 0 0 0.2 0.2 {}
L 4 -170 70 -150 70 {}
B 5 -172.5 67.5 -167.5 72.5 {name=sel_3 dir=inout}
T {sel_3} -145 66 0 0 0.2 0.2 {}
L 4 150 0 170 0 {}
B 5 167.5 -2.5 172.5 2.5 {name=test_out dir=inout}
T {test_out} 145 -4 0 1 0.2 0.2 {}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} 150 -126 0 1 0.2 0.2 {}
