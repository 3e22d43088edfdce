spice_io reader cases
* writes the good cases: wrdata_tran.txt, wrdata_ac.txt, wrdata_named.txt, wrdata_named_all.txt, print_ac.txt, values.txt
v1 in 0 dc 0 ac 1 pulse(0 1 0 1n 1n 4n 10n)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
tran 1n 2n
wrdata wrdata_tran.txt v(in) v(out)
ac lin 3 1meg 100meg
wrdata wrdata_ac.txt v(out) i(v1)

* 60 rows, so the table breaks over a page
ac lin 60 1meg 100meg
print v(out) i(v1) > print_ac.txt
let rc_ns = 1e9*1k*1p
let half = 0.5
print rc_ns > values.txt
print half >> values.txt

* the density plot is the one before the integrated plot
noise v(out) v1 lin 3 1meg 100meg 1
setplot previous
set wr_singlescale
set wr_vecnames
wrdata wrdata_named.txt onoise_spectrum onoise_r1
wrdata wrdata_named_all.txt all
.endc
.end
