* bench-side parts of the culvert-mixer testbenches
* these are the only ideal elements; none of them is part of the IP

* rf source: 50 ohm, series coil of Q = 10, pad capacitance
* 73 nH resonates the pad, Cmatch and the input branch near 403.5 MHz
.subckt bench_rf_source rf_in vss vrf=0 frf=403.5e6 lcoil=73n
vsrc emf vss dc 0 sin(0 {vrf} {frf})
rsrc emf n1 50
lcoil n1 n2 {lcoil}
rcoil n2 rf_in {6.283185307*frf*lcoil/10}
cpad rf_in vss 0.25p
.ends bench_rf_source

* two-tone rf source: equal tones of vtone peak each behind the same 50 ohm, coil and pad
.subckt bench_rf_two_tone rf_in vss vtone=0 f1=403.25e6 f2=403.75e6 lcoil=73n fcoil=403.5e6
vtone1 emf1 vss dc 0 sin(0 {vtone} {f1})
vtone2 emf emf1 dc 0 sin(0 {vtone} {f2})
rsrc emf n1 50
lcoil n1 n2 {lcoil}
rcoil n2 rf_in {6.283185307*fcoil*lcoil/10}
cpad rf_in vss 0.25p
.ends bench_rf_two_tone

* lo drive: two 50 ohm sources in antiphase, 300 mV peak open-circuit each
.subckt bench_lo_source lo_p lo_n vss vlo=0.3 flo=402.5e6
vlop ep vss dc 0 sin(0 {vlo} {flo} 0 0 0)
vlon en vss dc 0 sin(0 {vlo} {flo} 0 0 180)
rlop ep lo_p 50
rlon en lo_n 50
.ends bench_lo_source

* quadrature lo drive: four 50 ohm sources at 0, 180, 90 and 270 degrees, 300 mV peak open-circuit each,
* so that lo_q_p leads lo_i_p by 90 degrees
.subckt bench_lo_quadrature lo_i_p lo_i_n lo_q_p lo_q_n vss vlo=0.3 flo=402.5e6
vloip eip vss dc 0 sin(0 {vlo} {flo} 0 0 0)
vloin ein vss dc 0 sin(0 {vlo} {flo} 0 0 180)
vloqp eqp vss dc 0 sin(0 {vlo} {flo} 0 0 90)
vloqn eqn vss dc 0 sin(0 {vlo} {flo} 0 0 270)
rloip eip lo_i_p 50
rloin ein lo_i_n 50
rloqp eqp lo_q_p 50
rloqn eqn lo_q_n 50
.ends bench_lo_quadrature

* if amplifier input model
.subckt bench_if_load if_p if_n vss
cifp if_p vss 0.5p
cifn if_n vss 0.5p
rif if_p if_n 200k
.ends bench_if_load

* tester load on the test pin
.subckt bench_test_pin test_out vss
ctest test_out vss 100p
.ends bench_test_pin

* logic-level drive for a select or test input: 1 kohm source, 1 ns edges
.subckt bench_logic_drive out vss vdd=1.8 ton=1 toff=1
vdrv d vss dc 0 pwl(0 0 {ton} 0 {ton+1n} {vdd} {toff} {vdd} {toff+1n} 0)
rdrv d out 1k
.ends bench_logic_drive

* nominal bias reference current in uA at inom, from the constant-gm law
* I = 10 uA (T / 300.15 K) (5282 ohm / RB), with RB read from a bench copy of the bias resistor, drawn as
* eight units of 1.66 um in series as in culvert_bias
.subckt bench_iref_nominal inom vss
isense vss rsense 10u
xrsense1 rsense rs2 vss sky130_fd_pr__res_high_po w=1.41 l=1.66
xrsense2 rs2 rs3 vss sky130_fd_pr__res_high_po w=1.41 l=1.66
xrsense3 rs3 rs4 vss sky130_fd_pr__res_high_po w=1.41 l=1.66
xrsense4 rs4 rs5 vss sky130_fd_pr__res_high_po w=1.41 l=1.66
xrsense5 rs5 rs6 vss sky130_fd_pr__res_high_po w=1.41 l=1.66
xrsense6 rs6 rs7 vss sky130_fd_pr__res_high_po w=1.41 l=1.66
xrsense7 rs7 rs8 vss sky130_fd_pr__res_high_po w=1.41 l=1.66
xrsense8 rs8 vss vss sky130_fd_pr__res_high_po w=1.41 l=1.66
bnominal inom vss v = 10*(temper + 273.15)/300.15*5282/(v(rsense)/10u)
.ends bench_iref_nominal

* bias reference current in uA at iref, read as v(nrb) over a bench copy of RB fed 10 uA
* the b source only senses nrb and loads nothing, and under mismatch the copy is a sample of its own
.subckt bench_iref_reading iref nrb vss
isense vss rsense 10u
xrsense1 rsense rs2 vss sky130_fd_pr__res_high_po w=1.41 l=1.66
xrsense2 rs2 rs3 vss sky130_fd_pr__res_high_po w=1.41 l=1.66
xrsense3 rs3 rs4 vss sky130_fd_pr__res_high_po w=1.41 l=1.66
xrsense4 rs4 rs5 vss sky130_fd_pr__res_high_po w=1.41 l=1.66
xrsense5 rs5 rs6 vss sky130_fd_pr__res_high_po w=1.41 l=1.66
xrsense6 rs6 rs7 vss sky130_fd_pr__res_high_po w=1.41 l=1.66
xrsense7 rs7 rs8 vss sky130_fd_pr__res_high_po w=1.41 l=1.66
xrsense8 rs8 vss vss sky130_fd_pr__res_high_po w=1.41 l=1.66
bread iref vss v = 10*v(nrb, vss)/v(rsense, vss)
.ends bench_iref_reading

* test pin preset: holds the pin at level through 10 ohm, and lets it go for open seconds every period
.subckt bench_pin_preset pin level vss start=1u open=20u period=25u
vctl ctl vss pulse(1 0 {start} 1n 1n {open} {period})
spreset pin level ctl vss preset_switch
.model preset_switch sw vt=0.5 vh=0.2 ron=10 roff=1e12
.ends bench_pin_preset
