* culvert_top_iq: culvert_mixer_iq with its six-channel test sequencer, whose gate netlist the flow writes into build/flow_iq
.include culvert_mixer_iq.spice
.include ../build/flow_iq/culvert_sequencer_iq.spice

.subckt culvert_top_iq vdd vss rf_in lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n test_out
+ test_clk test_rst_n test_en
xmixer vdd vss rf_in lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n test_out
+ sel_0 sel_1 sel_2 sel_3 sel_4 sel_5 culvert_mixer_iq
xsequencer vdd vss test_clk test_rst_n test_en sel_0 sel_1 sel_2 sel_3 sel_4 sel_5 culvert_sequencer_iq

* pull-downs on the test inputs, as on the mux selects, so an open pin leaves test mode off and in reset
xmdclk test_clk vdd vss vss sky130_fd_pr__nfet_01v8 L=10 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xmdrst test_rst_n vdd vss vss sky130_fd_pr__nfet_01v8 L=10 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xmden test_en vdd vss vss sky130_fd_pr__nfet_01v8 L=10 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0

* estimated wire loads: pads to the sequencer, and the selects across to the two muxes
cwclk test_clk vss 20f
cwrst test_rst_n vss 20f
cwen test_en vss 20f
cwsel0 sel_0 vss 5f
cwsel1 sel_1 vss 5f
cwsel2 sel_2 vss 5f
cwsel3 sel_3 vss 5f
cwsel4 sel_4 vss 5f
cwsel5 sel_5 vss 5f
.ends culvert_top_iq
