# x settled slower than its budget from a pin at vdd

The pin settles into the 3 mV band through RX, the x gate and x itself, into the 100 pF tester load.
With RX at 16.9 kohm at tt (18.8 kohm at ss_cold), the test_mux bench read 15.2 us at ss_cold for x selected from a pin at vdd.
The specification allows 20 us, and the budget is 15 us.

RX was cut to 14.1 kohm at tt (15.3 kohm at ss_cold), still six times the x gate's 2.4 kohm at 0.45 V.
The same case now reads 12.9 us, and 14.8 us with x at 0.45 V on a stand-in mixer.
The error from the LO ripple grows with the smaller RX, from about -0.03 to -0.08 mV at ss_cold, far inside 3 mV.
