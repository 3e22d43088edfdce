# culvert-mixer

culvert-mixer is the receive down-converter of a 402 to 405 MHz implant radio, built on SKY130 (sky130A) at transistor level.
An NMOS common-source transconductor with resistive degeneration turns the RF pad voltage into a current, an nfet_01v8_lvt pair commutates it at the 402.5 MHz LO, and res_high_po loads give a differential 1 MHz IF.
A constant-gm beta multiplier sets the transconductance against a res_high_po resistor, so the conversion gain is a ratio of res_high_po resistors and holds over process and temperature.
A transmission-gate mux routes four DC nodes to one test pin for production test, stepped by a small test sequencer in standard cells.
The datasheet with the tester procedure is `doc/datasheet.md`.
It runs from 1.62 to 1.98 V and from 0 to 85 C.

## Block diagram

```
                          vdd
                           |
                    culvert_loads  (RL, RL, IF filter)
                      |         |
           if_p <-----+         +-----> if_n
                      |         |
 lo_p -> Cc -> gp -- M1         M2 -- gn <- Cc <- lo_n     culvert_switches
               |        \      /        |
              Rlo        \    /        Rlo
               |          \  /          |
             vlocm         x  (tail)          vlocm
                           |
 rf_in -> Cin -> g ------ M3                               culvert_transconductor
           |     |         |
        Cmatch  Rg         Rs
           |     |         |
          vss   vgm       vss

 culvert_bias: beta multiplier with static start-up -> vgm, vlocm, vbias_test
 culvert_test_mux: x, if_p, if_n, vbias_test -> test_out, selected by sel_0 to sel_3
```

The quadrature mode, culvert_mixer_iq, puts a second switching pair on the same tail node, driven by the LO at 90 and 270 degrees, with loads of its own, so that the IF stage can reject the image at 401.5 MHz by combining I and Q.
It keeps the transconductor, the bias and the current of culvert_mixer, and culvert_mixer itself is unchanged.

```
        culvert_loads_iq (I)                culvert_loads_iq (Q)
          |           |                       |           |
 if_i_p <-+           +-> if_i_n    if_q_p <-+           +-> if_q_n
          |           |                       |           |
 lo_i_p -> M1I       M2I <- lo_i_n   lo_q_p -> M1Q       M2Q <- lo_q_n
              \       \                 /       /
               +-------+------ x ------+-------+
                               |
                rf_in -> culvert_transconductor (M3)

 culvert_bias, and two culvert_test_mux: x, if_i_p, if_i_n, if_q_p, if_q_n, vbias_test -> test_out
 culvert_top_iq: the sequencer with six channels steps sel_0 to sel_5
```

## Ports of culvert_mixer

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| rf_in | input | RF pad, 402 to 405 MHz, from 50 ohm through the off-chip coil |
| lo_p, lo_n | input | 402.5 MHz LO, 300 mV peak each side from 50 ohm, AC-coupled on chip |
| if_p, if_n | output | differential 1 MHz IF, into the IF amplifier input |
| test_out | output | analog test pin, 100 pF tester load |
| sel_0 to sel_3 | input | one-hot mux selects (x, if_p, if_n, vbias_test), pulled down on chip |

In culvert_top the sequencer drives the selects from test_en, test_clk and test_rst_n; its pins are in the datasheet.

culvert_mixer_iq has the same supply, RF and test pins, with lo_i_p, lo_i_n, lo_q_p and lo_q_n (402.5 MHz at 0, 180, 90 and 270 degrees, 300 mV peak each from 50 ohm, AC-coupled on chip), if_i_p, if_i_n, if_q_p and if_q_n (the I and Q IF pairs), and sel_0 to sel_5 (x, if_i_p, if_i_n, if_q_p, if_q_n and vbias_test).
In culvert_top_iq a six-channel instance of the sequencer drives them from the same three test pins.

## Cells

| cell | source | contents |
|---|---|---|
| culvert_transconductor | `xschem/culvert_transconductor.sch` | M3, Rs, Rg, Cin (two halves), Cmatch |
| culvert_switches | `xschem/culvert_switches.sch` | M1 and M2, each in two halves for the common-centroid row, LO coupling capacitors and bias resistors |
| culvert_loads | `xschem/culvert_loads.sch` | load resistors and IF filter capacitors |
| culvert_bias | `xschem/culvert_bias.sch`, drawn by `layout/culvert_bias.tcl` | beta multiplier (K = 4), start-up, vgm, vlocm and vbias_test branches |
| culvert_test_mux | `xschem/culvert_test_mux.sch`, drawn by `layout/culvert_test_mux.tcl` | four transmission gates with local inverters, select pull-downs and the 14 kohm resistor at x |
| culvert_core | `spice/culvert_core.spice`, drawn by `layout/culvert_core.tcl` | hand-written SPICE: transconductor, switches, loads; its layout is drawn in Magic from the kit's device generators |
| culvert_mixer | `spice/culvert_mixer.spice` | hand-written SPICE: core, bias, test mux |
| culvert_switches_iq | `xschem/culvert_switches_iq.sch` | one quadrature pair: M1 and M2 at twice the single mixer's W L, each in four two-finger units for the common-centroid row, a 30 um MIM coupling capacitor and two bias resistors at each gate |
| culvert_loads_iq | `xschem/culvert_loads_iq.sch` | the quadrature mode's loads: two 16.6 kohm res_high_po, each in two halves in series, for the same drop at half the current, and the IF filter capacitors halved |
| culvert_core_iq | `spice/culvert_core_iq.spice`, drawn by `layout/culvert_core_iq.tcl` | hand-written SPICE: transconductor, the I and the Q culvert_switches_iq, two culvert_loads_iq |
| culvert_mixer_iq | `spice/culvert_mixer_iq.spice` | hand-written SPICE: quadrature core, bias and two test muxes, the second on if_q_p and if_q_n |
| culvert_sequencer | `rtl/culvert_sequencer.sv` | SystemVerilog test sequencer with its channel count as a parameter (4 by default, 6 for the quadrature mode), taken through the OpenROAD flow on sky130_fd_sc_hd by `flow/run.sh` |
| culvert_top | `spice/culvert_top.spice` | hand-written SPICE: culvert_mixer, the four-channel sequencer's gate netlist and the pull-downs on test_en, test_clk and test_rst_n |
| culvert_top_iq | `spice/culvert_top_iq.spice` | hand-written SPICE: culvert_mixer_iq, the six-channel sequencer's gate netlist and the same pull-downs |

Each leaf schematic has its xschem symbol beside it (`xschem/CELL.sym`), and culvert_mixer and culvert_mixer_iq have symbols of their own (`xschem/culvert_mixer.sym`, `xschem/culvert_mixer_iq.sym`) whose pins follow the hand SPICE subcircuits; these two netlist as a call only, so a design that places them must include `spice/culvert_mixer.spice` or `spice/culvert_mixer_iq.spice` and the leaf netlists.
The pin order of each leaf's symbol sets the port order of its `.subckt` in `build/xschem/`, and `tests/test_symbols.py` holds every symbol's pins to its cell's ports.
`make flow` runs the flow for both channel counts and writes the routed gate netlists as SPICE to `build/flow/culvert_sequencer.spice` and `build/flow_iq/culvert_sequencer_iq.spice` (`flow/verilog_to_spice.py` types them out with the kit's cells, the tie cells included; `flow/config_iq.mk` sets the six channels).
The xschem netlists are written to `build/xschem/` by the Makefile, and `make layout` runs the four Magic scripts in batch (their drawing procedures are shared in `layout/draw.tcl`) and writes the whole hierarchy of culvert_core, culvert_bias, culvert_test_mux and culvert_core_iq as GDS to `build/layout/`.
No schematic carries estimated wire loads, because every bench simulates the four drawn blocks from their extractions, which give them.
The bench-side parts in `benches/bench_parts.spice` (the 50 ohm RF source with its Q = 10 coil and pad capacitance, the two 50 ohm LO sources, the IF amplifier input model, the 100 pF test pin load, the select drive) are the only ideal elements, and none of them is part of the IP.

## Running

| command | what it does |
|---|---|
| `make conversion` | installs the Python packages, builds the netlists and runs the conversion bench at tt, printing gain, power and the bias reference current |
| `make test` | the same set-up, the layout and the flow, then the Python tests, `signoff run` whole on `signoff/culvert.toml`, `signoff/core.toml`, `signoff/bias.toml`, `signoff/test_mux.toml`, `signoff/core_iq.toml` and `signoff/culvert_iq.toml`, the tester limits at the three sign-off corners against the design windows, and prints `signoff/pending` (this is what `.ci/run` calls) |
| `make tester-limits` | the dc_nodes bench with 30 mismatch samples at the sign-off corners and ten process and passive corners at the test supply, written into the datasheet's pass limits, outside CI (6 min 33 s on commit c62f933) |
| `make two-tone` | the two-tone transient of the whole mixer at ss_cold and ff_hot, outside CI (49 min for both corners on commit c62f933, on a shared machine) |
| `make crossings` | the shortest benches at the crossings of the specification's ranges, outside CI |
| `make crossings-iq` | the quadrature mode's conversion bench at the same crossings, outside CI |
| `make square-lo` | the quadrature mode driven by 50 % duty trapezoid quadrature at tt, outside CI |
| `make rf-ports` | input impedance, S11, P1dB and supply current of both modes at the three sign-off corners, outside CI (39 min as twelve separate runs, two at a time, on a shared machine; run F) |
| `make lo-if-ports` | LO input impedance and drive, IF output impedance and bandwidth, and LO feedthrough of both modes at the three corners, outside CI (22 min 51 s on a shared machine; run G) |
| `make views` | GDS, LEF abstract and extracted netlist of each drawn block into build/views |

Both need ngspice, xschem, Magic, Icarus Verilog, the OpenROAD flow scripts under `$FLOW_HOME`, the sky130A PDK under `$PDK_ROOT` and the sign-off tool `signoff` on the path.
`make plots` draws the layout picture from the built GDS with `$PYTHON_EXE`, which has the klayout module.
`doc/plots/plot_results.py` and `doc/plots/plot_datasheet.py` draw the other plots from a finished `make signoff` or `make test` in the checkout given as their argument, and from the two-tone record; each title names the commit and whether the rows were met on extracted layouts.
On this machine (8 cores, nothing else running, the Python and Debian packages already installed), `make conversion` took 2 min 12 s in a fresh clone of commit b84dec6 with an empty HOME, its conversion bench with 30 mismatch samples at tt included.
`.ci/run` (`make clean` then `make test`) took 26 min 55 s in a clean clone of commit 2506e50 with a copy of the shared folder beside it and CI=true, of which the Python tests took 5 min 3 s.
It ended with exit status 0: 558 Python tests passed, all six configurations SIGNOFF PASS with the lock check passed and the LEF of each drawn block judged, the tester limits inside their windows and `signoff/pending` empty (`doc/runs/2026-12-25-signoff-views.md`).
Runs on commit 7d220e9, after the layout scripts' shared procedures moved to `layout/draw.tcl`, and on commit 1980552, after the datasheet writers were joined, took 27 min 8 s and 27 min 31 s and ended the same way, the first with identical values.
The figures of the results tables come from run R on commit c42a8fe (29 min 47 s, `doc/runs/2026-12-25-signoff-iq-2.md`), whose values.csv the later run matched row for row.
`signoff` is the project's sign-off: only a last line of SIGNOFF PASS is signed off.
While rows or parts are open its last line is SIGNOFF OPEN, and `signoff/pending` lists each open item with its reason.

### Reading the sign-off output

Each `signoff run` prints a line for each group of checks (lock, drc, lvs, pex, lef, spec, faults; a group that does not apply to the configuration's kind is N/A with its reason), the block figures, and the verdict as its last line.
The rows of the spec group are tabulated in build/signoff/CONFIG/spec/table.md and their values in values.csv beside it.

| word | meaning |
|---|---|
| tt, ss_cold, ff_hot | the locked corners: typical transistors at 1.8 V and 27 C; slow ones at 1.62 V and 0 C with high resistor and capacitor values; fast ones at 1.98 V and 85 C with low values |
| ss_cold sample N | fixed-seed mismatch sample N at that corner |
| met | met, with every analog block that the bench simulates taken from its extracted layout |
| met on the schematic | met, with part of the circuit from a schematic; here only the test_mode rows, whose sequencer runs from the standard cells' netlists |
| met (stretch) | a stretch row of the specification, printed and gating nothing |
| the project's own | (in this README and the datasheet) a row whose limit the project set beyond the specification; the specification's rows are in the locked `signoff/culvert.limits.toml` |
| caught by spec:ROW or lvs:CELL | a planted fault made that row or check fail, as it must |
| note: | what a check left out or estimated, such as the density and antenna rules |
| SIGNOFF PASS, OPEN, FAIL | the verdict: only PASS is signed off; OPEN means every failure stands in `signoff/pending` |

## Results

culvert_core, culvert_bias and culvert_test_mux are simulated from their Magic extractions (capacitance only) in every bench, and the sequencer's cells from their netlists.
The sign-off tool marks a row "met" when every analog block that its bench simulates comes from an extracted layout, and "met on the schematic" where part of the circuit has none; here only the two test_mode rows read so, because that bench runs culvert_top with the sequencer's standard cells.
The figures below come from one run, `make signoff` in a clean clone of commit a6287a4 on 2026-12-25, recorded in `doc/runs/2026-12-25-signoff-3.md`; all four configurations ended SIGNOFF PASS.
Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, high resistors and capacitors) and ff_hot (ff, 1.98 V, 85 C, low resistors and capacitors).
Rows named "the project's own" are limits of this project beyond the specification's.
The datasheet, `doc/datasheet.md`, gives the same figures as min, typ and max with the crossings, the tester procedure and the plots, and its section Port characteristics gives the input impedance and S11, P1dB, the LO and IF port impedances, the IF bandwidth and the LO feedthrough of both modes (runs F and G, outside CI).

| figure | limit | tt | ss_cold | ff_hot | from |
|---|---|---|---|---|---|
| conversion gain, RF pad to differential IF (dB) | at least 10; 13 at every corner (the project's own row) | 13.56 | 13.37 | 13.55 | extracted layout, transient (`conversion`) |
| conversion gain over 30 mismatch samples, lowest (dB) | at least 10 (the project's own row) | not a row | 12.98 | not a row | extracted layout, transient (`conversion`) |
| SSB noise figure, estimate (dB) | at most 24; stretch 18 at tt | 13.15 | 13.81 | 13.51 | extracted layout, `.noise` and the LPTV estimate (`noise`) |
| supply power, LO running, test mode off (mW) | at most 0.9 at tt; stretch 0.6 and 0.5 at tt; 0.5 at every corner (the project's own row) | 0.319 | 0.230 | 0.479 | extracted layout, transient (`conversion`) |
| differential IF offset, mean and 3 sigma of 30 samples (mV) | within 40 | -15.7 to 16.5 | not a row | not a row | extracted layout, mismatch (`offset`) |
| test pin error, worst of every node and case (mV) | within 3 | -0.028 | -0.087 | -0.019 | extracted layout, transient (`test_mux`) |
| test pin settling, worst (us) | at most 20 | 10.9 | 12.9 | 9.6 | extracted layout, transient (`test_mux`) |
| gain change with the mux present but off (dB) | within 0.2 | not a row | not a row | -0.015 | extracted layout, transient (`mux_loading`) |
| bias start-up, worst of the 1 us and 100 us ramps (us) | at most 10 | 1.40 | 3.81 | 0.18 | extracted layout, transient (`startup`) |
| core alone with the bias block, conversion gain (dB) | at least 12 (the project's own row) | 13.60 | 13.42 | 13.56 | extracted core, bias from its schematic (`core_gain`, `signoff/core.toml`) |
| bias alone, start-up (us) | at most 10 (the project's own row) | 1.40 | 3.81 | 0.17 | extracted bias (`bias_startup`, `signoff/bias.toml`) |
| mux alone, pin error (mV); settling (us) | within 3; at most 20 (the project's own rows) | -0.011; 11.0 | 0.023; 13.8 | -0.014; 9.6 | extracted mux (`test_mux_alone`, `signoff/test_mux.toml`) |
| fingers out of order, dummies missing, dummies apart, in the core's two and the bias's three matched rows | 0 each (the project's own rows) | 0 | | | built GDS (`finger_order`, `signoff/core.toml` and `signoff/bias.toml`) |
| input IIP3 (dBm) | at least -18 at ss_cold and ff_hot | -15.14 (not a row) | -15.99 | -11.92 | the model (`model`) |
| input IIP3, two-tone transient (dBm) | none, a record | not run | -13.69 | -10.34 | extracted layout on commit c62f933, `make two-tone`, `doc/runs/2026-12-25-two-tone-2.md` |
| model gain minus transistor gain (dB) | within 0.5; within 0.3 (the project's own row) | -0.096 | -0.122 | -0.012 | the model against its own transient of the whole circuit (`model`) |
| model's c of the switching pair minus the pair's c on transistors (dB) | within 0.15 (the project's own row) | -0.060 | -0.069 | +0.009 | the model against the currents probed in the same transient (`model`) |
| model gain, c Gm d Zload kin (dB) | none | 13.42 | 13.20 | 13.43 | the model (`model`) |
| model offset, 3 sigma (mV) | none | 15.96 | 15.30 | 18.39 | the model (`model`) |
| routed nodes, supply current and IF difference over 30 mismatch samples | the design windows of the tester procedure (the project's own rows) | met | met | met | extracted layout, transient (`dc_nodes`), limits in the datasheet |
| test pin minus the node the sequencer selected, x and if_p (mV) | within 3 (the project's own row) | 0.0022 | 0.0076 | 0.0005 | extracted layout and the sequencer's gate netlist, transient (`test_mode`) |
| selects on together while the sequencer steps | at most 1 (the project's own row) | 1 | 1 | 1 | same (`test_mode`) |
| sequencer bench failures; unknown outputs after reset | 0; 0 | 0; 0 | | | RTL in Icarus (`sequencer`), no corner |
| sequencer setup slack; hold slack (ns), 5 % derate, worst of the flow's slow and fast corners | at least 0 | 297.83; 0.12 | | | routed gate netlist, OpenROAD flow (`sequencer_flow`), no violation after routing |

The flow's slow and fast corners are its own Liberty corners (ss 100 C 1.60 V and ff -40 C 1.95 V), not the mixer's.
The faults `startup_injection_removed` and `gm_replica_full_size` patch culvert_bias's schematic and its layout script alike, so that LVS still matches, and were caught by bias_startup (and bias_alone_startup) and by conversion_gain; `sequencer_selects_ungated` was caught by sequencer_bench, `switch_drain_on_wrong_if` by LVS, and `switch_left_dummies_dropped` by switch_dummies_missing.
The second circuit fault moves the model too: in the run on commit 389af68, Gm fell from 1.148 to 0.573 mS and the model's gain from 13.79 to 6.93 dB against 6.89 dB on transistors (`doc/runs/2026-12-25-fault-gm-replica.md`).
RB is drawn as eight 1.66 um units like the vgm replica's Rs, which raised the reference current by 1.4 to 1.7 % against the schematic's single resistor, and the power at ff_hot from 0.471 to 0.479 mW (design note on RB in array units). Over 30 mismatch samples at ff_hot, outside the sign-off, the power reached 0.506 mW in one sample; the project's power row holds the nominal device at each corner.

### Quadrature mode

`signoff/culvert_iq.toml` holds the quadrature mode to rows of the project's own, with culvert_core_iq, culvert_bias and culvert_test_mux from their extractions; every row reads "met" but the two test_mode_iq rows, which run the six-channel sequencer's standard cells from their netlists.
`signoff/core_iq.toml` holds the drawn quadrature core to DRC, LVS, a gain row on the core alone with the bias block, and the finger order of its switch row and loads.
The figures come from `.ci/run` on commit c42a8fe, recorded in `doc/runs/2026-12-25-signoff-iq-2.md` (run R).

| figure | limit (the project's own) | tt | ss_cold | ff_hot | from |
|---|---|---|---|---|---|
| conversion gain, I; Q (dB) | at least 10 | 15.74; 15.73 | 15.59; 15.59 | 15.65; 15.64 | extracted layout, transient (`conversion_iq`) |
| supply power, quadrature LO running (mW) | at most 0.5 | 0.321 | 0.231 | 0.482 | extracted layout, transient (`conversion_iq`) |
| image rejection, nominal devices (dB) | at least 30 | 67.3 | 69.9 | 65.5 | extracted layout, transient, `culvert/irr.py` (`irr_iq`) |
| image rejection over 30 mismatch samples, worst (dB) | at least 30 | not a row | 43.0 (g = 0.986, phi = -0.07 degrees) | not a row | same |
| SSB noise figure of one branch, estimate (dB) | at most 24 | 13.91 | 14.71 | 14.19 | extracted layout, `.noise` and the four-switch LPTV estimate (`noise_iq`) |
| test pin error, six nodes, worst (mV) | within 3 | 0.002 | 0.015 | -0.005 | extracted layout, transient (`test_mux_iq`) |
| test pin settling, worst (us) | at most 20 | 11.0 | 13.3 | 9.6 | extracted layout, transient (`test_mux_iq`) |
| bias start-up, worst (us) | at most 10 | 1.40 | 3.81 | 0.17 | extracted layout, transient (`startup_iq`) |
| core alone with the bias block, I and Q gain, lower (dB) | at least 12 | 15.75 | 15.61 | 15.66 | extracted core and bias (`core_iq_gain`, `signoff/core_iq.toml`) |
| fingers out of order, dummies missing, dummies apart, in the switch row and the loads | 0 each | 0 | | | built GDS (`finger_order`, `signoff/core_iq.toml`) |
| test pin minus the node the six-channel sequencer selected, x and if_i_p (mV) | within 3 | 0.0013 | 0.0077 | -0.0038 | extracted layout and the sequencer's gate netlist, transient (`test_mode_iq`) |
| selects on together while the sequencer steps | at most 1 | 1 | 1 | 1 | same (`test_mode_iq`) |
| six-channel sequencer bench failures; unknown outputs after reset | 0; 0 | 0; 0 | | | RTL in Icarus (`sequencer_iq`), no corner |
| six-channel sequencer setup slack; hold slack (ns), 5 % derate | at least 0 | 297.54; 0.13 | | | routed gate netlist, OpenROAD flow (`sequencer_flow_iq`), no violation after routing |

With nominal devices the drawn core's IRR is 65 to 70 dB, against 124 to 134 dB on the leaves' schematics (run Q), because its wiring leaves g at 0.9990 to 0.9994 and phi within 0.006 degrees; the ideal schematic had no such imbalance.
Over the 30 mismatch samples at ss_cold sigma g was 0.63 % and sigma phi 0.026 degrees, so mismatch still shows as gain error (finding Q1 of the design review).
Each switch of the quadrature core has twice the single mixer's W L for that reason.
A branch's c is 0.417 at tt against sqrt(2)/pi = 0.450 for ideal quarter-period switching, and Cp at x is 311 to 337 fF.
The fault `q_pair_on_i_lo` drives the Q pair's positive gate from lo_i_p in the schematic and in the layout script and was caught by image_rejection (10.5 dB); `i_and_q_units_exchanged` draws the switch row's first two units in the wrong order, which LVS still matches, and was caught by iq_switch_finger_order; `sequencer_wraps_at_four` was caught by sequencer_iq_bench.
Driven by 50 % duty trapezoids, as a bare divide-by-2 gives them, each branch lost 1.93 dB at tt with the core's leaves on their schematics (`make square-lo`, `doc/runs/2026-12-25-square-lo.md`), so the LO at the pins must be four sines or 25 % duty non-overlapping quadrature.

The noise figure is an estimate from `.noise` at the quiescent point and the linear periodic time-varying method of "Periodic Time-Varying Noise in Current-Commutating CMOS Mixers" (Guo and Wen, 2011), Section 2, because ngspice has no periodic noise analysis.
The tail node is solved over the LO period with its capacitance (`culvert/lptv.py`), where the paper's transfer functions freeze it in time and so drop the current Cp dv/dt at the LO harmonics.
With the solved tail the estimate rose by 0.47, 0.65 and 0.33 dB at tt, ss_cold and ff_hot against the frozen form in the run on commit d5934bd (12.57, 12.97 and 13.10 dB), because c fell (0.641 to 0.613 at tt, 0.39 dB less signal) and beta_eff (0.042 to 0.058 at tt) and the switches' flicker and LO port shares rose (design note on the noise estimate with the tail node solved over the LO period).
The gate noise is taken across the two switch gates and halved for one gate's share, so the noise of vlocm's bias, common to both gates, counts only by the part that differs between them (design note on vlocm's bias noise).
At tt the estimate reads c = 0.597, alpha = 0.748 and Cp = 170 fF, and the transconductor gives 63 % of the output noise (`doc/runs/2026-12-25-signoff-3.md`).

![noise by term](doc/plots/noise_by_term.png)

## Layout

![culvert_core layout](doc/plots/culvert_core_layout.png)

culvert_core measures 112.1 by 73.2 um (8202 um2), drawn by `layout/culvert_core.tcl` from the kit's Magic device generators.
The switching pair is one row of twelve gates in one diffusion at a 0.49 um pitch, D D A A B B B B A A D D, where A is M1 and B is M2 (M1A, M2A, M2B, M1B, two fingers each) and each pair of dummies continues the row at both ends, with a substrate ring.
The dummies' gates and strips are tied to x, because the row's end strips are sources on x and a dummy gate on vss would be a real device that LVS keeps.
With the dummies in the row Cp at tt rose from 122.9 to 167.9 fF and the gain fell by 0.18 dB, of which about 25 fF is Magic writing the whole diffusion of x on one dummy's source (design note on the pair's dummies).
The loads lie side by side between two dummies, M3 sits beside the pair so that the tail node x is one short metal2 bus, and Rs and Rg follow it in the device band.
The MIM capacitors lie in two rows above, with Cin split into two halves of 21.9 um because the kit's generator clamps a side over 30 um.
A metal3 shield on vss separates the gate of M3 from the gn plate, whose coupling gave 3.5 mV of IF offset (design note on LO coupling into the transconductor gate).
`signoff/core.toml` holds the core to zero DRC errors in Magic's full rules and the KLayout deck and to an LVS match; antenna and density rules are not run by it.
Its `finger_order` bench (`culvert/finger_order.py`) reads the built GDS and counts, for the switching pair and the loads, fingers out of the planned order, dummies missing and dummies off the row's diffusion or pitch, each held at zero by a row of the project's own; the layout fault `switch_left_dummies_dropped` removes one end's dummies and is caught by switch_dummies_missing.
The pictures are drawn by `doc/plots/plot_layout.py` from the built GDS.

![culvert_bias layout](doc/plots/culvert_bias_layout.png)

culvert_bias measures 100.8 by 56.8 um, drawn by `layout/culvert_bias.tcl`.
MK and MREF stand in one common-centroid row of unit fingers (W = 12 um, L = 2 um), D K K K K D, D R R D, D K K K K D, in three diffusions, because MK and MREF share no net on their strips and a gate between them would be a real device.
The loop mirror MP1 and MP2 is one row D A B B A D, and MP3 with MP4 and MP5 each have a row with dummies in their diffusion.
RB and the vgm replica's Rs units lie in one res_high_po array at w = 1.41 um, A A B B B B A A A A B B B B A A between two dummies, with RB drawn as eight 1.66 um units like the replica's so that their ratio holds over the resistor corners (design note on RB in array units).
The two MIM capacitors on vgm and vlocm sit above, and RX of the vlocm branch runs along the bottom.
`signoff/bias.toml` holds it to zero DRC errors and an LVS match, with a start-up row on the bias alone and the finger order of its three matched rows.

![culvert_test_mux layout](doc/plots/culvert_test_mux_layout.png)

culvert_test_mux measures 21.5 by 14.8 um, drawn by `layout/culvert_test_mux.tcl`.
Each transmission gate stands in a column with its inverter, the NMOS devices on a vss rail and the PMOS devices in one n-well under a vdd rail, the four select pull-downs stand on the right, and the 14 kohm resistor at x runs under the cell in its own ring so that the wire from x stays short.
`signoff/test_mux.toml` holds it to zero DRC errors and an LVS match, with the pin error and settling of the mux alone.

![culvert_core_iq layout](doc/plots/culvert_core_iq_layout.png)

culvert_core_iq measures 127.9 by 116.0 um (14835 um2 by LVS), drawn by `layout/culvert_core_iq.tcl`.
The four switches stand in one row of 36 gates in one diffusion at a 0.49 um pitch, sixteen units of two fingers around a shared drain between two dummy gates at each end: A C D B D B C B A C A D A D C B, where A, B, C and D are the switches on if_i_p, if_i_n, if_q_p and if_q_n.
Each switch has its four units' centroid on the spine, and of the eight units beside its own, three lead it by a quarter period and three lag it; the other two are a dummy and the opposite switch for A and B, and the opposite switch twice for C and D.
The sixteen gate pads rise to four metal2 tracks above the row, and the four drain tracks and x run in metal2 across the diffusion.
The loads are one res_high_po array of eight 35.4 um halves between two dummies, A D C B D A B C with the letters of the switches whose drains they load, each load a pair of halves joined at the top in metal2 or metal3, so that the I and Q loads share one centroid, vdd enters the outer four halves and the outputs leave the inner four.
The I and Q outputs run in metal4 from the row straight up past the loads to the IF filter capacitors along the top, as mirror images about the spine (if_i_n and if_q_n inner, if_q_p and if_i_p outer).
The coupling capacitors stand in a column each side (lo_i_n and lo_q_p left, lo_q_n and lo_i_p right), the eight gate bias resistors in one array left of the row, M3 with Rs and Rg under the row with x rising to it in metal4, and Cin and Cmatch in a column at the right.
`signoff/core_iq.toml` holds it to zero DRC errors and an LVS match, with a gain row on the core alone and the finger order of its switch row and loads.

![conversion gain by corner](doc/plots/gain_by_corner.png)
![IF output at tt](doc/plots/if_output_tt.png)

The two plots above are drawn by `doc/plots/plot_results.py` from the CI run on commit c42a8fe (run R), with every analog block from its extraction, and the noise and two-tone plots by `doc/plots/plot_datasheet.py` from the same run and the two-tone record.

## Views for an integrator

| view | command | where |
|---|---|---|
| GDS of each drawn block (culvert_core, culvert_bias, culvert_test_mux, culvert_core_iq) | `make views` (after `make layout`) | build/views/CELL.gds |
| LEF abstract from Magic, one obstruction over the block and the labelled ports as pins | `make views` | build/views/CELL.lef |
| extracted netlist from Magic, capacitance only | `make views` | build/views/CELL.spice |
| pin tables with layer and position, generated from the LEF | `make pin-tables` | doc/datasheet.md, section Integration |
| routed sequencer, four and six channels | `make flow` | build/flow and build/flow_iq (the OpenROAD flow's results) |

`layout/views.tcl` writes the LEF and the netlist, and each drawn block's configuration names its LEF, so that the sign-off tool's lef check holds the abstract's size, pins and cover.
A Python test holds each LEF's pins to the ports of the block's netlist and the datasheet's pin tables to the built LEF.
The IP has no ESD devices of its own; the datasheet's Integration section says what each pin meets.

## Crossings

The mixer's shortest benches were run once at crossings of the specification's ranges that the locked corners do not reach.
The runs with every analog block drawn are recorded in `doc/runs/2026-12-25-crossings-2.md` (`make crossings`, commit c62f933, 13 min 33 s), and are not part of CI.
The earlier runs are in `doc/runs/2026-12-24-crossings.md`, `doc/runs/2026-12-24-crossings-2.md` (schematic), `doc/runs/2026-12-24-crossings-3.md` (commit 8fcb68f) and `doc/runs/2026-12-25-crossings.md` (commit bed986e, bias and mux from their schematics).

| crossing | conversion gain (dB) | power (mW) | if_p, LO idle (V) | x, LO idle (V) | start-up, worst (us) | test pin error, worst (mV) | test pin settling, worst (us) |
|---|---|---|---|---|---|---|---|
| ss, 1.62 V, 85 C, low resistors and capacitors | 13.37 | 0.384 | 1.010 | 0.370 | 3.62 | -0.279 | 10.9 |
| ff, 1.62 V, 85 C, low resistors and capacitors | 13.37 | 0.375 | 1.019 | 0.375 | 2.77 | -0.101 | 10.2 |
| ss, 1.62 V, 0 C, low resistors and capacitors | 13.32 | 0.313 | 1.145 | 0.293 | 4.98 | -0.149 | 10.2 |
| ff, 1.98 V, 85 C, high resistors and capacitors | 13.68 | 0.351 | 1.367 | 0.393 | 0.19 | 0.013 | 12.4 |
| tt, 1.8 V, 0 C | 13.54 | 0.298 | 1.320 | 0.304 | not run | not run | not run |
| tt, 1.8 V, 85 C | 13.59 | 0.364 | 1.187 | 0.381 | not run | not run | not run |

The offset bench at ss_cold with 30 fixed-seed samples gave a mean and 3 sigma range of -14.5 to 15.8 mV, and an earlier schematic run at ff_hot with 300 samples gave -15.6 to 14.7 mV.
Every crossing meets every row that its benches judge, the project's 13 dB and 0.5 mW rows included, so no crossing was added as a row.

The quadrature mode's conversion bench ran at the same crossings (`make crossings-iq`, commit cb5cc8b, `doc/runs/2026-12-25-crossings-iq.md`), with its core's leaves on their schematics before the core was drawn:

| crossing | gain, I (dB) | gain, Q (dB) | power (mW) | if_i_p, LO idle (V) | x, LO idle (V) |
|---|---|---|---|---|---|
| ss, 1.62 V, 85 C, low resistors and capacitors | 15.46 | 15.46 | 0.388 | 1.003 | 0.437 |
| ff, 1.62 V, 85 C, low resistors and capacitors | 15.36 | 15.36 | 0.376 | 1.018 | 0.440 |
| ss, 1.62 V, 0 C, low resistors and capacitors | 15.63 | 15.63 | 0.316 | 1.139 | 0.347 |
| ff, 1.98 V, 85 C, high resistors and capacitors | 15.50 | 15.50 | 0.352 | 1.365 | 0.457 |
| tt, 1.8 V, 0 C | 15.71 | 15.71 | 0.300 | 1.317 | 0.355 |
| tt, 1.8 V, 85 C | 15.57 | 15.57 | 0.366 | 1.183 | 0.446 |

Each branch keeps over 10 dB and the power under 0.5 mW at every crossing.

## What the checks leave out

- LVS drops shorted dummies and compares device totals, so a missing dummy or a wrong finger order still matches, and DRC cannot see finger order either. The `finger_order` benches of `signoff/core.toml`, `signoff/bias.toml` and `signoff/core_iq.toml` stand in: they read the built GDS and hold fingers out of order, dummies missing and dummies on their own diffusion at zero for the switching pair, the loads, the MK and MREF row, the PMOS mirror row, the bias's resistor array, the quadrature switch row and the quadrature loads. The quadrature core's gate bias resistors are not matched and not read.
- The extraction is capacitance only, so no wire resistance or inductance is simulated. Magic also writes the whole diffusion of x on the source of one shorted dummy of the switching pair while the other devices keep their share, which counts about 25 fF of junction at the tail twice (design note on the pair's dummies); the figures err on the pessimistic side by that amount. The bias's nrb net carries the same doubled diffusion on one MK dummy, which adds capacitance there and no DC current.
- The noise figure is an estimate from `.noise` and the periodic time-varying method, since ngspice has no periodic noise analysis.
- The sequencer's standard cells are simulated from the kit's netlists, not from the routed layout's extraction, so the test_mode and test_mode_iq rows read "met on the schematic".
- Antenna and density rules are not run on the drawn blocks, and no ESD event is simulated; the pad ring must protect every pin.
- The LEF abstracts are judged for size, pins and cover only; the pins lie inside the blocks, and no router was run against them.
- The quadrature mode's crossings and its 50 % duty LO run were made before its core was drawn, with the leaves on their schematics, and have not been run again on the extraction.
- The two-tone IIP3 transient and the tester limits over the skewed process corners run outside CI (`make two-tone`, `make tester-limits`); CI checks the tester limits at the three sign-off corners only.
- The port figures of the datasheet (input impedance, S11, P1dB, LO and IF ports, IF bandwidth, LO feedthrough) run outside CI (`make rf-ports`, `make lo-if-ports`); CI runs their decks only on stand-ins with known answers in the Python tests.
- The xschem symbols are checked for their pins and pin order only, not for their drawing.
- The kind of configuration that holds the mixer's rows does not check that a bench applies its corner, that its blocks are transistors or that a command's figure comes from a simulation; each bench prints the bias reference current and gives no figure when it is more than 30 % from nominal, and the command benches name the corner's header and netlist that they simulate.

## Status

Every part of the specification is built: the five leaf cells, culvert_core, culvert_bias and culvert_test_mux with their layouts, culvert_mixer, culvert_top with the sequencer through the OpenROAD flow, the benches for every transistor row, the noise estimate, the Python model with its bench, the datasheet, and five planted faults (two in culvert_bias's schematic and layout script, two in the core's layout script and one in the RTL).
The repairs of the third design review (M1 to M7) are in, and the supply power is under 0.5 mW at every corner (0.479 mW at ff_hot).
In the run on commit a6287a4 every row was met, every analog block was simulated from its extraction, all four configurations ended SIGNOFF PASS, and `signoff/pending` was empty.
The quadrature mode is built the same way: culvert_core_iq is drawn and simulated from its extraction in every bench, a six-channel instance of the sequencer steps its six test nodes in culvert_top_iq, and in the CI run on commit c42a8fe every row of `signoff/culvert_iq.toml` and `signoff/core_iq.toml` was met, with its three planted faults caught.
The views an integrator needs are built by `make views` (GDS, LEF and extracted netlist of each drawn block), with xschem symbols for every leaf and both top cells and the datasheet's pin tables, port characteristics and ESD statement.
The design review's findings and the test or run that covers each are in `doc/design_review.rst`, and each design failure met is described in `doc/notes/`.
