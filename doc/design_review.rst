Design review
=============

The plan was reviewed before circuit work by readers who had only the specification, the plan and the locked limits.
Each finding below was worked as a concrete failing case, the plan was revised, and no limit was eased.
A second reading of the plan added the case S1.
The last column names the bench, test or recorded run that covers the finding today, or says plainly that its part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Gain terms of the first plan gave about 10.1 to 10.6 dB at tt once the IF load, body effect and the input divider were counted, too little for 10 dB after extraction.
     - high
     - Gain written as c Gm Reff kin. M3 at 120 uA with Rs near 330 ohm, target of 13 dB at tt on the schematic.
     - ``conversion`` bench, rows conversion_gain_typical and conversion_gain at tt, ss_cold and ff_hot. The model agreement row waits for the model.
   * - R2
     - The gain coefficient c was counted twice, which would read 3.9 dB low.
     - medium
     - c = abs(P-1) once.
     - ``tests/test_lptv.py`` hand case asserts c = 2/pi.
   * - R3
     - A diode-connected switch replica puts vlocm near 0.5 V, x at tens of mV and M3 in triode.
     - high
     - The switch replica stands on a res_high_po level (RX) that carries the constant-gm current, so x sits near 0.3 V at balance.
     - ``conversion`` bench prints x_dc_v and x_mean_v at every corner. Crossing runs in the README.
   * - R4
     - At ss, 1.62 V, 85 C with low resistors the load drop grows and the IF falls below the switch's saturation limit.
     - high
     - M3 and the bias unit in moderate inversion, 0.5 V of load drop at tt.
     - ``conversion`` bench at that crossing (``benches/crossings.toml``, corner ss_hot_low_res), recorded in the README's crossing table.
   * - R5
     - A stopped test clock or a power-up without reset leaves a mux gate on and costs 3.8 to 11 dB.
     - high
     - Selects gated by test_en after the flip-flops, count held clear, synchronised reset release, pull-downs on the test inputs.
     - The sequencer is not built yet (pending). Today: pull-downs on every select line of ``culvert_test_mux`` and the ``mux_loading`` bench at ff_hot.
   * - R6
     - A dead bias loop is a valid ngspice operating point, so benches can read plausible figures from a dead circuit.
     - medium
     - Static start-up that conducts while the loop current is under about a quarter of nominal. Every bench prints the reference current and gives no figure more than 30 % from nominal.
     - ``startup`` bench (1 us and 100 us ramps, start from the full-supply operating point). The guard in every bench, tested on stand-ins in ``tests/test_benches.py``.
   * - R7
     - Minimum-width loads give 41 to 49 mV of 3 sigma IF offset.
     - high
     - RB, Rs and RL at w = 1.41 um, switch W L of 4 um2.
     - ``offset`` bench, 30 fixed-seed samples at tt. Offset crossing at ff_hot with 300 samples, recorded in the README.
   * - R8
     - A 20 kohm LO bias resistor adds about 2.3 dB of noise through the switching instants.
     - medium
     - Rlo of 3 kohm. The noise estimate counts Rlo and the LO sources through the n = 0 term.
     - ``noise`` bench. ``tests/test_lptv.py`` case with a known gate resistance.
   * - R9
     - A match tuned to a gain of 5.1 misses IIP3, and detuning it costs 8.8 dB of noise.
     - medium
     - Cmatch near 1.7 pF sets the resonant network near 200 ohm and a gain near 2.8.
     - ``conversion`` bench prints the rf pad amplitude for 1 mV from the source. IIP3 waits for the model.
   * - R10
     - vbias_test at 4 uA cannot settle the 100 pF pin in 20 us.
     - medium
     - A 12 uA diode branch.
     - ``test_mux`` bench at ss_cold from a pin at 0 V.
   * - R11
     - Cp from the netlist's capacitors misses the devices' own capacitances.
     - medium
     - Cp from an AC probe at x.
     - ``noise`` bench. Test that a known 50 fF at x shows in the reading.
   * - R12
     - A mid-rail transmission gate turns both devices off at ss, 0 C, 1.62 V.
     - low
     - Each gate sized for its own node's range.
     - ``test_mux`` bench at ss_cold.
   * - S1
     - With the LO running, x carries about 0.2 V peak-to-peak at 805 MHz. The 100 pF pin is AC ground, so the ripple falls across the NMOS gate, whose square-law current rectifies it into about 5 mV of error at ss_cold.
     - medium
     - A res_high_po between x and its transmission gate takes the ripple.
     - ``test_mux`` bench case with the LO running, x selected and the pin preset near its final value.
