# IF difference with the LO idle is not the IF offset

The tester procedure held if_p minus if_n, read through the test pin with the LO idle, to the specification's 40 mV offset limit.
The dc_nodes bench with 30 fixed-seed mismatch samples at each of tt, ss_cold and ff_hot read that difference from -68 to +80 mV, with a sigma of 26 to 28 mV at each corner.
9 of the 90 samples lie outside 40 mV, and a normal fit puts about one good part in seven outside it.

With the LO idle both switch gates sit at vlocm, so the switching pair works as a DC differential pair and its threshold mismatch splits the tail current between the loads.
With the LO running each switch carries the whole current for most of the period, and that term almost vanishes, which is why the offset bench reads a sigma near 5 mV.

The difference is now read at the IF pins with the LO running, 200 kohm across them as in the benches, and the dc_nodes bench prints it (`if_diff_lo_mv`) beside the idle one.
Its 30 samples give a sigma of 4.9 to 6.0 mV at the three corners, and the pass limits from them lie inside 40 mV.
The idle difference is still printed but sets no pass limit, because each IF node has its own.
