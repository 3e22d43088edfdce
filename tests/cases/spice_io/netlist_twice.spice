* two small cells for the netlist reader
.subckt divider top bottom out w=1.41
r1 top out 10k
* a comment inside the cell
r2 out bottom 30k
.ends divider

.subckt stage in out vdd vss
xd vdd vss mid divider w = 2
XM1 out mid vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
.ends
* two small cells for the netlist reader
.subckt divider top bottom out w=1.41
r1 top out 10k
* a comment inside the cell
r2 out bottom {10k*2}
.ends divider

