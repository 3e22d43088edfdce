* a card with an unclosed quote
.subckt stage in out vdd vss
XM1 out in vss vss sky130_fd_pr__nfet_01v8 L=0.5 ad='int((nf+1)/2)
.ends
