# vbias_test limits from the sign-off corners rejected skewed lots

The first pass limits joined the mean and 4 sigma of 30 mismatch samples at tt, ss_cold and ff_hot, and gave vbias_test 0.687 to 0.750 V.
The dc_nodes bench at the test supply and temperature (1.8 V, 27 C) read 0.679 V at sf with high passives and 0.765 V at fs with low passives, without mismatch.
Every one of 30 samples at each of those two corners fell outside the limits, so a whole lot at a legal skew would have failed test.

vbias_test is an NMOS diode fed from the PMOS mirror, so it follows both device types and the resistor corner, while the sign-off corners move them only together (ss with high passives, ff with low).
The other readings stay inside the range that the sign-off corners give, because their extremes come from the supply and temperature at ss_cold and ff_hot.

The limits now join the sign-off corners with ten corners at the test supply and temperature, each of tt, ss, ff, sf and fs with low and with high resistors and capacitors.
vbias_test's limits became 0.666 to 0.777 V, still inside the 0.6 to 0.9 V range of its mux gate, and the other limits did not move.
