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
     - ``conversion`` bench, rows conversion_gain_typical and conversion_gain at tt, ss_cold and ff_hot; the ``model`` bench prints each factor and row model_gain_agreement holds the formula to the transistors.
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
     - ``sequencer`` bench in Icarus (stopped clock, power-up without reset, test_en falling mid-channel) and its reset test; fault ``sequencer_selects_ungated``; ``mux_loading`` bench at ff_hot.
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
     - ``conversion`` bench prints the rf pad amplitude for 1 mV from the source; row iip3 from the ``model`` bench, -15.38 dBm at ss_cold in the run on commit 389af68.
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

Review of the built design
--------------------------

A later review read the built schematic, its benches and the first layout trials, and gave the findings L1 to L8.
Figures in the last column name the run that made them; "not built yet" means that the part is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The bias reference current spread with mismatch: sigma 7.9 % over 30 fixed-seed samples at tt, so the gain moved by about 0.5 dB and the power by 12 % a sample, and no bench followed bias mismatch into the gain.
     - medium
     - MP1 to MP5, MREF and MK made larger for matching, RB lengthened to keep the nominal current (design note on bias current mismatch). Sigma 2.0 % at tt and 2.3 % at ss_cold after the change.
     - Row ``conversion_gain_mismatch`` of ``signoff/culvert.toml``: 30 fixed-seed samples at ss_cold, each at least 10 dB, on the extracted core.
   * - L2
     - The start-up bench held the 1 us and 100 us ramps only against their own final current, so a loop left dead at a steady current read 0 us and passed.
     - medium
     - Each ramped mixer's final reference current must lie within 30 % of nominal, as the full-supply one must, or the bench prints no settling time (design note on the start-up bench).
     - ``startup`` bench at the three corners; fault ``startup_injection_removed`` (the start-up device left out of culvert_bias), caught by row bias_startup.
   * - L3
     - The noise bench found the switches by parsing the culvert_switches subcircuit, which a flat extracted core does not have.
     - high
     - The pair is found by the nets its lvt devices touch, in either source and drain order; devices with all terminals on one net are dropped as dummies; noise is grouped by the nets each device touches.
     - ``noise`` bench at the three corners on the extracted core; ``tests/test_noise_bench.py`` on flat netlists written the way Magic extracts, and on a garbled and a missing pair, which fail.
   * - L4
     - The gain formula read 0.5 to 0.8 dB above the transistors, because the frozen-time transfer functions drop the tail node's Cp dv/dt current at the LO harmonics.
     - high
     - The tail node is solved over the LO period with its capacitance by conversion matrices (``lptv.periodic``), and the noise bench takes c, alpha, beta and beta_eff from that solution. The frozen form stays as the check at Cp = 0. With it the noise estimate rose by 0.33 to 0.65 dB and c fell by 0.21 to 0.67 dB over the three corners (design note on the periodic tail node).
     - ``tests/test_lptv.py``: agreement with the frozen form at Cp = 0, a hand case with Cp of 300 fF, and a time-stepped solution of the node within the test. ``noise`` bench at the three corners. Row model_gain_agreement of the ``model`` bench, whose c, Gm at the RF with x held, Zload with the IF amplifier input and kin each come from a block simulation: +0.230, +0.127 and +0.398 dB at tt, ss_cold and ff_hot in the run on commit 389af68.
   * - L5
     - A circuit fault patched into a core leaf schematic changes nothing once the core is simulated from its layout.
     - medium
     - Circuit faults are planted where the schematic is still simulated; the core's fault is planted in the layout script.
     - Faults ``startup_injection_removed`` and ``gm_replica_full_size`` in culvert_bias (``signoff/culvert.toml``), caught by bias_startup and conversion_gain; the second moves the model's Gm from 1.148 to 0.573 mS at tt (run record of the fault). Fault ``switch_drain_on_wrong_if`` in ``layout/culvert_core.tcl`` (``signoff/core.toml``), caught by LVS.
   * - L6
     - A test-mode bench on transistors stepping all four channels takes about 90 s of analysis a corner, and a floating tie input gave no ngspice error.
     - medium
     - One channel change on transistors, the whole sequence in Icarus, the gate netlist with the flow's tie cells.
     - ``test_mode`` bench on culvert_top at the three corners, about 43 us with one channel change and the break cycle, on the flow's gate netlist with its conb tie cell; rows test_mode_pin_error and test_mode_one_select. The whole sequence and the mode changes in the ``sequencer`` bench. At ff_hot the bench needed a tighter time-step tolerance (design note on the test-mode clock edge).
   * - L7
     - A two-tone IIP3 fit at too high a level reads 2.9 dB optimistic at ss_cold, and a model of M3 alone is up to 3.8 dB optimistic.
     - medium
     - Fit where the slopes are 1 and 3 within 0.05; the model includes the switching pair's part.
     - ``two_tone`` fit in ``culvert/two_tone.py`` with its tests; the ``model`` bench takes the pair's part from a two-tone transient of the pair and M3's from a dc sweep. Model -15.38 and -10.67 dBm against -13.30 and -9.39 dBm from ``make two-tone`` at ss_cold and ff_hot, 2.1 and 1.3 dB pessimistic (run record of the two-tone runs).
   * - L8
     - Magic's ``save`` writes only the top cell, and a layout read back without its subcells showed zero DRC errors; a MIM side over 30 um is clamped with only a warning.
     - medium
     - ``layout/culvert_core.tcl`` writes the whole hierarchy as GDS into ``build/layout/``; the script stops on a MIM side over 30 um; Cin is drawn as two 21.9 um halves (design note on the MIM side limit).
     - ``signoff/core.toml`` drc and lvs on the written GDS: zero errors in Magic's full rules and the KLayout deck, 19 devices and 10 ports matched.

Review of the finished specification
------------------------------------

A third review read the signed-off design, its benches, its records and CI, and gave the findings M1 to M7.
The last column names the test or run that covers each; run S is ``make signoff`` on commit bed986e (``doc/runs/2026-12-25-signoff-2.md``).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The model's c read 0.24 to 0.47 dB above the c that the switching pair shows on transistors, and the two were never compared, so the model's gain sat 0.40 dB from the transistors at ff_hot.
     - medium
     - The model bench probes M3's and each switch side's drain currents in its whole-circuit transient and prints the pair's c beside the model's. The tail solution now carries gmb and gds in each switch's source conductance, the drains on the IF load through the pair's output conductance (the largest term, -0.31 dB), M3's conductance at x and the share of its current drawn back by the tail voltage, and Cp read at each harmonic's frequency (design note on the model's c).
     - Rows model_c_agreement (within 0.15 dB) and model_gain_agreement_tight (within 0.3 dB) of ``signoff/culvert.toml``, beside the locked 0.5 dB row; run S: c -0.067, -0.089 and -0.015 dB and gain -0.100, -0.129 and -0.014 dB at tt, ss_cold and ff_hot. ``tests/test_lptv.py`` and ``tests/test_model.py`` hold hand cases for each new term and the probe placement.
   * - M2
     - The two-tone record gave its tones as 403.25 and 403.75 MHz while its deck used 403.5 and 403.75 MHz.
     - low
     - The record states the deck's tones (1.0 and 1.25 MHz at the IF, products at 0.75 and 1.5 MHz).
     - ``doc/runs/2026-12-25-two-tone.md``.
   * - M3
     - The noise bench's check that Rlo makes noise grouped Rlo with the 50 ohm LO source resistors, so a silent Rlo passed, and vlocm's bias noise was not counted.
     - low
     - ``.noise`` runs across the two switch gates and takes half for one gate's share, so vlocm's bias counts by the part that differs between the gates; each core resistor touching a switch gate must show noise across the gates (design note on vlocm's bias noise). Counted at one gate only, the bias noise had read 26.82 dB.
     - ``tests/test_noise_bench.py``: a case netlist with a silent Rlo fails, and the bias block is found as the one that drives vlocm. ``noise`` bench at the three corners in run S: 13.16, 13.82 and 13.52 dB.
   * - M4
     - The switching pair's dummies sat on their own diffusion islands, so its end fingers saw a diffusion edge that the inner fingers did not.
     - medium
     - One nf = 12 row, D D A A B B B B A A D D, at the 0.49 um gate pitch, with the dummies tied to x (design note on the pair's dummies). Cp at tt rose from 122.9 to 167.9 fF, about 25 fF of which is the extraction counting x's diffusion twice.
     - ``signoff/core.toml`` drc and lvs (19 devices and 10 ports); run S on the new extraction: gain 13.53, 13.35 and 13.50 dB, noise estimate as in M3, offset mean and 3 sigma -15.2 to 15.9 mV at tt.
   * - M5
     - DRC and LVS cannot see a dropped dummy or a wrong finger order, because LVS drops shorted dummies and compares totals.
     - medium
     - ``culvert/finger_order.py`` reads the built GDS of each matched row (the switching pair and the loads) and counts fingers out of the planned order, dummies missing and dummies off the row's diffusion or pitch. The README's list of what the checks leave out says that LVS drops shorted dummies and that this measurement stands in.
     - ``finger_order`` bench with six rows at zero in ``signoff/core.toml``; ``tests/test_finger_order.py`` (a right row, an A B A B order, a missing dummy, a missing and a garbled GDS); fault ``switch_left_dummies_dropped`` caught by switch_dummies_missing in run S.
   * - M6
     - CI kept a caller's HOME, and the tests' deck runner read the ngspice start-up file from it.
     - medium
     - ``.ci/run`` makes a fresh HOME with mktemp on every run and unsets the XDG folders; the deck runner and the noise bench write their own start-up file into the run folder and run ngspice with HOME there.
     - ``tests/test_caller_home.py`` runs the decks with a caller HOME whose start-up file would stop ngspice; ``.ci/run`` on a clean clone.
   * - M7
     - The tester's limits rested on the IF offset's sigma while the routed nodes spread with the bias current, so about one good part in five failed at one corner, and the procedure gave no supply, temperature, current limit, input levels or read window.
     - high
     - The ``dc_nodes`` bench runs each routed node's DC value, the supply current with the LO idle and running, and if_p minus if_n over 30 fixed-seed samples; the limits are the mean plus and minus 4 sigma at each corner joined over the corners, each checked inside the design window. The IF difference is read with the LO running, because with it idle its sigma is 26 to 28 mV (design note on the IF difference). The procedure gives 1.80 V and 27 C, the logic input levels, test_clk at most 1.0 MHz and a read window from 25 us, 25 % over the 20 us settling limit.
     - Seven tester rows of ``signoff/culvert.toml`` at tt, ss_cold and ff_hot in run S; ``make tester-limits`` on commit bed986e over thirteen corners writes the datasheet's pass limits and fails when one leaves its window; ``make test`` checks them at the three sign-off corners; ``tests/test_tester_limits.py``.

The supply power at ff_hot was 0.508 mW, over the half milliwatt of the headline.
The vgm and vlocm replica branches of culvert_bias now run at half their current with their replica devices scaled to keep the same voltages, which brought ff_hot to 0.4705 mW (0.446 to 0.490 mW over 30 mismatch samples) with its gain at 13.59 dB on the layout of that time (design note on the supply power at ff_hot).
Rows supply_power_every_corner (at most 0.5 mW) and conversion_gain_target (at least 13 dB) of ``signoff/culvert.toml`` hold both at every corner; run S: 0.315, 0.228 and 0.471 mW, 13.53, 13.35 and 13.50 dB.

Review of the quadrature mode
-----------------------------

The plan's quadrature mode was reviewed before it was built, and gave the findings Q1 to Q3.
Run Q is ``.ci/run`` on commit cb5cc8b, whose sign-off of ``signoff/culvert_iq.toml`` is recorded in ``doc/runs/2026-12-25-signoff-iq.md``, with the quadrature core's leaves on their schematics.
Run R is ``.ci/run`` on commit c42a8fe with the quadrature core drawn and extracted, recorded in ``doc/runs/2026-12-25-signoff-iq-2.md``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - The image-rejection budget took its phase error from threshold offsets, but an offset moves the edges of a switch's conduction window and not its centre, so mismatch shows as gain error (0.25 % per mV a switch), and with the single mixer's switch area IRR at 3 sigma is 32 to 34 dB, 2 to 4 dB over the 30 dB row.
     - medium
     - Budget on gain. Each switch of culvert_core_iq has twice the single mixer's W L (culvert_switches_iq, four two-finger units a side), at a cost of 0.08 dB of gain at tt, and the four switches share one common-centroid row in the drawn core. The image-rejection bench prints g and phi apart.
     - Row image_rejection_mismatch of ``signoff/culvert_iq.toml`` over 30 fixed-seed samples at ss_cold, with g and phi printed: 43.0 to 83.4 dB on the extraction in run R, worst sample g = 0.986 and phi = -0.07 degrees, sigma g 0.63 %, sigma phi 0.026 degrees (42.4 to 77.4 dB on the schematics in run Q). Row iq_switch_finger_order of ``signoff/core_iq.toml`` holds the row's order, with fault ``i_and_q_units_exchanged``.
   * - Q2
     - A bare divide-by-2 gives 50 % duty quadrature, which keeps adjacent I and Q gates high together, so c falls and the gain error per mV of threshold offset rises; the four-sine bench cannot show it.
     - medium
     - The datasheet states the LO at the pins as four sines or 25 % duty non-overlapping quadrature; one recorded run drives 50 % duty trapezoids through 50 ohm.
     - ``make square-lo``, recorded in ``doc/runs/2026-12-25-square-lo.md``: the gain of each branch falls from 15.68 to 13.75 dB at tt, c from 0.417 to about 0.334; the run is nominal only, so the loss of image rejection under mismatch was not measured.
   * - Q3
     - The sign convention of the IRR measurement was open: with lo_q_p leading lo_i_p, Q lags I at the IF, so a phase error taken against +90 degrees reads a correct circuit as minus infinity, and an I pin swapped with a Q pin reads 0 dB.
     - low
     - phi = arg(Q/I) + 90 degrees in ``culvert/irr.py``; a run whose IRR is minus infinity prints no figure and its row fails.
     - ``tests/test_irr.py``: g = 1 with phi of 1, 90 and 180 degrees gives 41.2 dB, 0 dB and minus infinity, g and 1/g agree, garbled input fails; ``tests/test_irr_post.py``; fault ``q_pair_on_i_lo`` (the Q pair on lo_i_p) caught by image_rejection.
