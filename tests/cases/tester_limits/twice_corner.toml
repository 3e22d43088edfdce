[[spec]]
name = "tester_x"
figure = "dc_nodes.x_v"
min = 0.2
max = 0.45
unit = "V"
samples = 30
corners = ["tt", "ss_cold", "ff_hot", "tt"]

[[spec]]
name = "tester_if_p"
figure = "dc_nodes.if_p_v"
min = 0.95
unit = "V"
samples = 30
corners = ["tt", "ss_cold", "ff_hot"]

[[spec]]
name = "tester_if_n"
figure = "dc_nodes.if_n_v"
min = 0.95
unit = "V"
samples = 30
corners = ["tt", "ss_cold", "ff_hot"]

[[spec]]
name = "tester_vbias_test"
figure = "dc_nodes.vbias_test_v"
min = 0.6
max = 0.9
unit = "V"
samples = 30
corners = ["tt", "ss_cold", "ff_hot"]

[[spec]]
name = "tester_supply_idle"
figure = "dc_nodes.idd_ua"
max = 500
unit = "uA"
samples = 30
corners = ["tt", "ss_cold", "ff_hot"]

[[spec]]
name = "tester_supply_running"
figure = "dc_nodes.idd_lo_ua"
max = 500
unit = "uA"
samples = 30
corners = ["tt", "ss_cold", "ff_hot"]

[[spec]]
name = "tester_if_difference"
figure = "dc_nodes.if_diff_lo_mv"
min = -40
max = 40
unit = "mV"
samples = 30
corners = ["tt", "ss_cold", "ff_hot"]
