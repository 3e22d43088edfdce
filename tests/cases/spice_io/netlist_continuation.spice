* a continuation line with nothing before it
+ w=1
.subckt stage in out
r1 in out 1k
.ends
