* culvert_core_iq: transconductor, I and Q switching pairs on one tail, I and Q loads

.subckt culvert_core_iq vdd vss rf_in lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n vgm vlocm x
xgm rf_in x vgm vss culvert_transconductor

* switching pairs, two culvert_switches in parallel each
* each switch doubles its W L over the single mixer, because a threshold offset sets the I to Q gain error
* (0.25 % a mV) and one unit leaves the 30 dB image rejection row 2 to 4 dB at 3 sigma; the second unit
* costs about 100 fF at x and 0.08 dB of gain at tt, against wide margins on the gain and noise rows
xsw_i1 lo_i_p lo_i_n if_i_p if_i_n x vlocm vss culvert_switches
xsw_i2 lo_i_p lo_i_n if_i_p if_i_n x vlocm vss culvert_switches
xsw_q1 lo_q_p lo_q_n if_q_p if_q_n x vlocm vss culvert_switches
xsw_q2 lo_q_p lo_q_n if_q_p if_q_n x vlocm vss culvert_switches

* loads
xload_i vdd if_i_p if_i_n vss culvert_loads_iq
xload_q vdd if_q_p if_q_n vss culvert_loads_iq

* estimated wire loads until this core is drawn
* x: the drawn single core extracts 22 fF of wire and 20 fF of dummies on its one pair row, and the bus here
* spans two rows, so about twice both; the 25 fF of dummy diffusion that Magic counts twice there is left out
cwx x vss 80f
* if nodes: 85 fF to vss and 12 fF to its neighbours on each if node of the drawn single core, lumped to vss
cwifip if_i_p vss 97f
cwifin if_i_n vss 97f
cwifqp if_q_p vss 97f
cwifqn if_q_n vss 97f
* the switch gates sit inside culvert_switches, out of reach here; the drawn single core has 13 fF from each
* gate to vss, about 1 % of the lo swing at the gate
.ends culvert_core_iq
