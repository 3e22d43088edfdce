# res_high_po body capacitance doubled by an m anywhere in a deck

The kit's res_high_po subcircuit splits its body capacitance into two halves.
In ngspice, once any res_high_po instance in a deck carries `m=` (xschem's symbols write `m=1`), the body capacitance of every res_high_po in that deck doubles, including instances without `m`, such as those Magic extracts.
A deck with one 22 um by 1.41 um resistor, its far end left open, drew 22.6 uA at 1 GHz and 1 V, and 44.9 uA once a second resistor with `m=1` was added elsewhere in the deck.
The smaller figure matches about 0.12 fF/um2 of poly over field.

Every bench includes culvert_bias from its schematic, whose resistors carry `m=1`, so the extracted core and the schematic are simulated alike and their figures compare.
Both carry about twice the true body capacitance on Rg, Rs, Rlo and RL, which adds a few femtofarads at g, at the source of M3 and at the IF nodes and is pessimistic for gain.
The noise bench's tests keep `m=1` on a stand-in bias cell for the same reason.
