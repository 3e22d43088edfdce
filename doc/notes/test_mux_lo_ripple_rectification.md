# LO ripple at x rectified by the x gate

With the LO running, x carries about 0.2 V peak to peak at 805 MHz.
The 100 pF pin is an AC ground, so without a series resistor the whole ripple falls across the x gate, and its square-law triode current turns it into a DC error at the pin.
The test_mux bench's LO case was run with RX replaced by a short:

| corner | pin minus the mean of x, no RX | with RX (14.1 kohm at tt) |
|---|---|---|
| tt | -1.87 mV | -0.03 mV |
| ss_cold | -3.69 mV | -0.08 mV |

Without RX the error exceeds the specification's 3 mV at ss_cold.
RX takes the ripple, so the gate sees about a sixth of it, and the error falls by more than 40 times.
The LO case stays in the test_mux bench so that a change to RX or to the x gate shows there.
