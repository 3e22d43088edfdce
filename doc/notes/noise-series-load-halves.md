# Loads drawn in series halves

Each load of culvert_loads_iq is two 35.4 um res_high_po halves in series, so that the I and Q loads can be interdigitated in one array. The noise bench sorted a core device into the loads' term only when it touched vdd and a switch drain, which no half does. The halves then fell into the transconductor's term, and the loads' density at the output was empty, so `benches/noise_iq.py` would have stopped with "the loads show no noise".

`netlist.load_resistors()` now takes a core resistor as a load when its ends are vdd, a drain or an inner net that joins exactly two such resistors and nothing but wiring capacitance. The schematic case and the extraction of the drawn core both give eight halves (tests/test_netlist.py), and a half moved onto vss takes its partner out of the loads' term.
