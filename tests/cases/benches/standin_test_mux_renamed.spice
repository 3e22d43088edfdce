* stand-in that defines no culvert_test_mux, for testing that the test_mux_alone bench then gives no figure

.subckt culvert_test_mux_old vdd vss x if_p if_n vbias_test sel_0 sel_1 sel_2 sel_3 test_out
rpin x test_out 10k
.ends culvert_test_mux_old
