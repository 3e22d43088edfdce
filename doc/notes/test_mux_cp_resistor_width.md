# Series resistor at x added 13 fF to the tail capacitance

The x channel of `culvert_test_mux` reaches x through a res_high_po series resistor (RX).
It was first drawn at w = 1.41 um, L = 72 um (16.9 kohm at tt), with a 3 fF wire load on x.
An AC probe at x near 400 MHz, with the LO held at its common mode, read the tail capacitance of the whole mixer with and without the mux:

| corner | without the mux | with RX at w = 1.41 um | with RX at w = 0.35 um |
|---|---|---|---|
| tt | 113.2 fF | 126.3 fF | 115.8 fF |
| ss_cold | 115.8 fF | 130.6 fF | 118.6 fF |
| ff_hot | 111.2 fF | 122.5 fF | 113.6 fF |

The w = 1.41 um column was read with RX shortened to L = 60 um and the 3 fF wire load, the w = 0.35 um column with a 1 fF wire load.
The tail capacitance budget is 120 fF.
The resistor's own capacitance to the substrate was most of the addition.
At 400 MHz the capacitance of the node behind RX is not hidden either, because RX times that capacitance is far below one LO period.

RX is not part of a gain ratio, so its width only sets its area and capacitance, which grow as w squared for a given resistance.
RX is now drawn at the minimum width, w = 0.35 um, L = 13.2 um (14.1 kohm at tt).
The x wire load was cut to 1 fF, because RX and the x gate are placed at the core's edge and the long run is on test_out.
The mux now adds 2.4 to 2.8 fF at x.
The core alone is at 111 to 116 fF, so little margin is left for the extracted layout.
