* stand-in for culvert_test_mux with a known path, for testing the test_mux_alone bench's measurements
* each select closes an ideal switch from a copy of its node, shifted by standin_offset, through standin_path
* to the pin, so the node itself carries no current
* figures set by .param: standin_path, standin_offset

.subckt standin_channel node pin sel vss
bshifted shifted vss v = v(node) + standin_offset
spath shifted path sel vss standin_switch
rpath path pin {standin_path}
.model standin_switch sw vt=0.9 vh=0.1 ron=1m roff=1e15
.ends standin_channel

.subckt culvert_test_mux vdd vss x if_p if_n vbias_test sel_0 sel_1 sel_2 sel_3 test_out
x0 x test_out sel_0 vss standin_channel
x1 if_p test_out sel_1 vss standin_channel
x2 if_n test_out sel_2 vss standin_channel
x3 vbias_test test_out sel_3 vss standin_channel
.ends culvert_test_mux
