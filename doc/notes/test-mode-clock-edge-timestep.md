# Test-mode bench lost the count at ff_hot: time step through the clock edge

The test-mode bench runs culvert_top, the mixer with the sequencer's gate netlist, on transistors.
At tt and ss_cold it stepped from x through the break cycle to if_p; at ff_hot (ff, 1.98 V, 85 C) select 0 rose and never fell, so the bench printed no figure.

Cause, found by saving the sequencer's nodes in a 6 us copy of the run: at each rising edge of test_clk phase 0 fell and rose again within 1 ns, so the counter never left 1.
The simulator's steps through the edge were 0.26 to 0.28 ns, longer than the clock buffers' and flip-flops' delays at ff 85 C, so the leaf clock, the flip-flop's output and its next-state gate moved within one step and the solution let the new state run through the flip-flop.
The same edge with the default tolerance in a deck of the sequencer alone counted correctly, and so did the whole bench with a relative tolerance of 1e-4 (phase 0 toggling at each edge from 2.376 us).
A deck of the sequencer alone at ff_hot with steps of at most 20 ps, run over 6 us, toggled phase 0 at 2.376, 3.001, 3.626, 4.251, 4.876 and 5.501 us, within 0.02 ns of the whole bench at the tighter tolerance, so that solution is the circuit's.
With gear integration in place of the tolerance the count was still lost, so the integration method was not the cause.

Fix: benches/test_mode.sp sets `.option reltol=1e-4`. The ff_hot run then reads x selected for 32.00 cycles, a break of 1.00 cycle, pin error 0.0006 mV on x and -0.000005 mV on if_p, one select on at most; it took 2.6 min in place of 1.4 min.
The flow's own hold check at the fast corner (0.12 ns of slack on the gate netlist with its wires) is a separate figure and stands.
