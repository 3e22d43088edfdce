# culvert-mixer datasheet

culvert-mixer is the receive down-converter of a 402 to 405 MHz implant radio on SKY130 (sky130A).
A degenerated NMOS common-source transconductor (M3) turns the RF pad voltage into a current, an nfet_01v8_lvt pair (M1, M2) commutates it at the 402.5 MHz LO, and res_high_po loads give a differential 1 MHz IF.
A constant-gm beta multiplier sets the transconductance against a res_high_po resistor, so the conversion gain follows a ratio of res_high_po resistors over process and temperature.
For production test a small sequencer steps a transmission-gate mux that puts four DC nodes, one at a time, onto one analog test pin.
The circuit draws 0.32 mW at 1.8 V with the LO running and gives 13.6 dB of conversion gain at typical, and stays under 0.5 mW and over 13 dB at every corner.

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
 culvert_sequencer: test_clk, test_rst_n, test_en -> sel_0 to sel_3
```

culvert_core holds the transconductor, the switches and the loads (112.1 by 73.2 um, 8202 um2), and culvert_bias (100.8 by 56.8 um) and culvert_test_mux (21.5 by 14.8 um) are drawn beside it.
culvert_mixer adds the bias block and the test mux, and culvert_top adds the sequencer, whose gate netlist comes from the OpenROAD flow on sky130_fd_sc_hd.

## Pins of culvert_top

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | one supply for the analog blocks and the sequencer |
| rf_in | input | RF pad, 402 to 405 MHz, from 50 ohm through the off-chip series coil |
| lo_p, lo_n | input | 402.5 MHz LO in antiphase, AC-coupled on chip; the common mode is set on chip |
| if_p, if_n | output | differential 1 MHz IF, into the IF amplifier input |
| test_out | output | analog test pin |
| test_en | input | test mode enable, active high, pulled down on chip |
| test_clk | input | tester clock, pulled down on chip |
| test_rst_n | input | sequencer reset, active low, pulled down on chip |

## Operating conditions

| parameter | value |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | 0 to 85 C |
| RF source | 50 ohm through a 73 nH series coil of Q = 10, with 0.25 pF at the pad |
| LO drive | 402.5 MHz sine, 300 mV peak open-circuit on each side from 50 ohm |
| IF load | 0.5 pF from each output to vss and 200 kohm across, the IF amplifier input |
| test pin load | 100 pF |
| test_clk | 1 MHz nominal, at most 1.0 MHz (tester procedure) |

## Electrical characteristics

Typical is tt, 1.8 V, 27 C.
Min and max are taken over the three sign-off corners, tt, ss_cold (ss, 1.62 V, 0 C, high resistors and capacitors) and ff_hot (ff, 1.98 V, 85 C, low resistors and capacitors), and, where a crossing run was made, over the crossings of the ranges listed in the README.
The source column says whether a figure comes from the extracted layout (culvert_core, culvert_bias and culvert_test_mux from their Magic extractions, the sequencer's cells from their netlists), from the model, or from a run outside the sign-off.
Each figure names its run:

- S: `make signoff` on commit a6287a4, recorded in `doc/runs/2026-12-25-signoff-3.md`, every analog block from its extraction
- L: `make tester-limits` on commit c62f933, the pass limits of the tester procedure
- X: `make crossings` on commit c62f933, recorded in `doc/runs/2026-12-25-crossings-2.md`
- T: `make two-tone` on commit c62f933, recorded in `doc/runs/2026-12-25-two-tone-2.md`, every analog block from its extraction

| parameter | conditions | min | typ | max | unit | limit | source |
|---|---|---|---|---|---|---|---|
| conversion gain, RF pad voltage to differential IF | 1 mV at 403.5 MHz from the source | 13.37 | 13.56 | 13.56 | dB | at least 10 | extracted, transient, S |
| conversion gain at the crossings | as above | 13.32 | | 13.68 | dB | at least 10 | extracted, transient, X |
| conversion gain, 30 mismatch samples | ss_cold | 12.98 | | 13.83 | dB | at least 10 | extracted, transient, S |
| SSB noise figure, estimate | 50 ohm source through the match, 1 MHz IF | | 13.15 | 13.81 | dB | at most 24 | extracted, .noise and LPTV estimate, S |
| supply power | LO running, test mode off | 0.230 | 0.319 | 0.479 | mW | at most 0.9 at typical | extracted, transient, S |
| input IIP3, model | available power of the 50 ohm source | -15.99 | -15.14 | -11.92 | dBm | at least -18 at ss_cold and ff_hot | model, S |
| input IIP3, two-tone transient | ss_cold and ff_hot | -13.69 | | -10.34 | dBm | | extracted, transient, T |
| differential IF offset, mean and 3 sigma | LO running, 30 mismatch samples at tt | -15.67 | 0.43 | 16.53 | mV | within 40 | extracted, transient, S |
| differential IF offset, 3 sigma, model | | 15.30 | 15.96 | 18.39 | mV | | model, S |
| test pin minus routed node | RF and LO idle, 100 pF, every node, from either rail | -0.087 | | 0.012 | mV | within 3 | extracted, transient, S |
| test pin minus routed node at the crossings | as above | -0.279 | | 0.013 | mV | within 3 | extracted, transient, X |
| test pin settling to within 3 mV | from either rail | 1.37 | | 12.94 | us | at most 20 | extracted, transient, S |
| test pin minus selected node, sequencer driving | 1.6 MHz test_clk in the bench, 19.8 us after selection | -0.000006 | | 0.0076 | mV | within 3 | extracted, sequencer cells from their netlists, transient, S |
| gain change with the mux present but off | ff_hot | | -0.015 | | dB | within 0.2 | extracted, transient, S |
| bias start-up | supply ramps of 1 us and 100 us | | 1.40 | 3.81 | us | at most 10 | extracted, transient, S |
| bias start-up at the crossings | as above | | | 4.98 | us | at most 10 | extracted, transient, X |
| model gain minus transistor gain | | -0.122 | -0.096 | -0.012 | dB | within 0.5 | model and extracted, S |

The power row is set at typical only, and the min and max of the power are the ss_cold and ff_hot readings.
The gain reads 13.37 dB at ss_cold and 13.55 dB at ff_hot, so tt gives both its typical and its max.
The test_mode bench runs test_clk at 1.6 MHz, so that the 32-cycle dwell equals the 20 us settling limit, and reads the pin 19.8 us after selection. The tester procedure clocks at 1.0 MHz or slower.

## Characteristic curves

![conversion gain by corner](plots/gain_by_corner.png)

Conversion gain at the three corners, run S, extracted core.

![noise by term](plots/noise_by_term.png)

Shares of the output noise by source in the SSB noise estimate at each corner, run S, from the model bench's log.
The transconductor gives 61 to 64 %, the switches' white noise 21 to 23 %, the loads 7 to 9 %, the LO port 7 to 8 % and the switches' flicker noise under 0.3 % at a 1 MHz IF.

![two-tone lines](plots/two_tone.png)

Tones and third-order products of the two-tone transient on transistors (points, run T) against the available power of each tone.
The tone line has a slope of 1 through the lowest fitted level, the solid product line meets it at the model's IIP3 (run S), and the dotted one at the IIP3 fitted to the transistor points where the slopes are 1 and 3 within 0.05.

![culvert_core layout](plots/culvert_core_layout.png)

The drawn core from the GDS that `make layout` writes.

## Model

`culvert/model.py` gives the conversion gain as CG = c Gm d Zload kin.
c comes from the switching pair's transfer functions with the tail node solved over the LO period, where each switch's source conductance carries gm, gmb and gds, the drains sit on the IF load through the pair's output conductance, M3's conductance loads the tail, and Cp is read at each harmonic's frequency.
Gm is M3's transconductance at the RF with x held, d the share of that current that reaches the moving tail (0.965 to 0.979), Zload the loads, filter and IF amplifier input at 1 MHz, and kin the match and Cin.
Every factor comes from a block simulation at the corner (`benches/model.py`), and none is typed in.
The same bench probes the drain currents of M3 and of each switch side in its whole-circuit transient, so the pair's c on transistors is printed beside the model's.
In run S the model's c reads from 0.069 dB below to 0.009 dB above the pair's, and its gain 0.012 to 0.122 dB below the transistors (design note on the model's c).
Its IIP3 combines the transconductor's gate-referred intercept from a dc sweep with the switching pair's from a two-tone transient of the pair, referred to the 50 ohm source through the match.
It reads -15.99 and -11.92 dBm at ss_cold and ff_hot in run S.
The two-tone transient of the whole circuit (run T) read -13.69 and -10.34 dBm, so the model is 2.3 and 1.6 dB pessimistic.
The offset model sums the loads', the switches' and M3's contributions from the kit's mismatch coefficients and the drawn sizes; at tt its 3 sigma of 15.96 mV is 0.9 % below the 16.10 mV of the offset bench's 30 samples.

## Test mode

With test_en low every select is low, whatever the flip-flops hold, and the count is held clear on each test_clk edge, so the mux adds no load and the sequencer no activity in normal operation.
The pull-downs keep test_en low and test_rst_n asserted on an open pin.

After reset the sequencer waits two test_clk rising edges for the synchronised release.
The first rising edge at which test_en is high after that selects x.
Each channel then stays selected for 32 cycles, followed by one cycle with every select off, and the channels follow in a fixed order that repeats every 132 cycles:

| channel | select | node | DC at tt (V) | DC over the corners (V) | DC over the crossings (V) |
|---|---|---|---|---|---|
| 0 | sel_0 | x, the transconductor drain | 0.327 | 0.288 to 0.400 | 0.293 to 0.393 |
| 1 | sel_1 | if_p | 1.280 | 1.155 to 1.352 | 1.010 to 1.367 |
| 2 | sel_2 | if_n | 1.280 | 1.155 to 1.352 | 1.010 to 1.367 |
| 3 | sel_3 | vbias_test, the bias reference | 0.721 | 0.701 to 0.738 | not run |

The values are DC with the RF and LO idle and no mismatch: the corners from run S (conversion and test_mux benches), the crossings from run X (conversion bench).
The crossing runs printed no separate vbias_test value.
The tester's pass limits, which add mismatch, are in the tester procedure.
test_en falling turns every select off at once, and each test_clk edge with test_en low clears the count, so test_en rising again restarts from x.
If test_clk is stopped while test_en is low, the count is not cleared and test_en rising again brings back the channel that was selected, which the Icarus bench checks.
The sequencer is timed at 1 MHz with test_en and test_rst_n moved near the falling edge of test_clk (run S: setup slack 297.8 ns and hold slack 0.12 ns, the worst of the flow's slow and fast corners, with a 5 % derate).

## Tester procedure

Production test runs at a supply of 1.80 V and 27 C, with the loads of the sign-off benches: 100 pF from test_out to vss, 200 kohm across if_p and if_n (the IF amplifier's input resistance, which sets the IF difference), and 50 ohm sources on rf_in, lo_p and lo_n.
The LO, where it runs, is 402.5 MHz at 300 mV peak open-circuit on each side in antiphase.

1. Connect the loads, leave the RF and LO sources at zero, and hold test_en, test_clk and test_rst_n low.
2. Ramp vdd to 1.80 V, wait at least 10 us for the bias to start, and measure the supply current with the LO idle.
3. Start the LO, wait at least 10 us, and measure the supply current and if_p minus if_n at the IF pins. Then set the LO sources back to zero and wait 10 us.
4. Drive test_rst_n high, start test_clk at 1.0 MHz or slower, and raise test_en after two rising edges. test_en and test_rst_n must change between 0.3 and 0.7 of a period after a rising edge of test_clk, the window in which the sequencer is timed.
5. Read test_out for each channel from 25 us after the rising edge that selects it until the channel's 32nd cycle ends. At 1.0 MHz that is the 26th to the 32nd cycle.
6. Drive test_en low, stop test_clk and take test_rst_n low before the RF tests.

The logic inputs drive sky130_fd_sc_hd cells from vdd (a clkbuf_8 at test_clk, a clkdlybuf4s15_1 at test_en and at test_rst_n) and each has a pull-down on chip.

| input | low | high | current when high |
|---|---|---|---|
| test_en, test_clk, test_rst_n | at most 0.54 V | at least 1.26 V | under 7 uA |

A DC sweep of the three input cells, outside the sign-off, put their thresholds between 0.73 V (ss_cold, 1.62 V) and 0.93 V (ff_hot, 1.98 V), and the pull-downs draw 5.7 uA at 1.8 V and 6.8 uA at ff_hot.

The pin follows each node within 3 mV no later than 20 us after selection into 100 pF at every corner (13.0 us at worst in run S).
Starting the reading at 25 us leaves 25 % margin over that limit.
test_clk may be at most 1.0 MHz, the clock at which the sequencer is timed, so each channel is held for at least 32 us and the read window is at least 7 us.
A 1.28 MHz clock would close the window.

Pass limits:

<!-- tester limits: begin -->
| reading | conditions | min | max | unit | design window | set by | largest sigma |
|---|---|---|---|---|---|---|---|
| x | test_out, channel 0, LO idle | 0.247 | 0.441 | V | 0.2 to 0.45 | ss_cold, ff_hot | 0.0101 (ff_hot) |
| if_p | test_out, channel 1, LO idle | 1.048 | 1.445 | V | at least 0.95 | ss_cold, ff_hot | 0.0255 (test_ss_high) |
| if_n | test_out, channel 2, LO idle | 1.046 | 1.456 | V | at least 0.95 | ss_cold, ff_hot | 0.0271 (test_ss_high) |
| vbias_test | test_out, channel 3, LO idle | 0.666 | 0.778 | V | 0.6 to 0.9 | test_sf_high, test_fs_low | 0.0032 (test_ss_low) |
| supply current | LO idle, test mode off | 120 | 268 | uA | at most 500 | ss_cold, ff_hot | 6.8 (test_ss_low) |
| supply current | LO running, test mode off | 121 | 271 | uA | at most 500 | ss_cold, ff_hot | 6.8 (test_ss_low) |
| if_p minus if_n | at the IF pins, LO running | -24.9 | 24.8 | mV | -40 to 40 | ff_hot, ff_hot | 6.20 (ff_hot) |
<!-- tester limits: end -->

Each limit is the mean minus and plus 4 sigma of 30 fixed-seed mismatch samples of the dc_nodes bench at each corner, with sigma the sample standard deviation, and the range is joined over the corners.
The corners are the three sign-off corners and ten at the test supply and temperature (1.8 V, 27 C), where each of tt, ss, ff, sf and fs runs with low and with high resistors and capacitors (test_sf_high is sf with high passives).
The "set by" column names the corners that give the low and the high limit.
Each limit must lie inside the design window, the range within which the part works, and `make tester-limits` fails when one does not:

- x at least 0.2 V keeps M3 saturated (its source plus its saturation voltage is at most 0.16 V), and x at most 0.45 V is the highest level at which the test pin was shown to settle through the x gate.
- The IF nodes at 0.95 V or more keep the switches saturated at the LO peak (vlocm + 0.28 V - Vt reaches 0.75 V), and 0.95 V is the bottom of the IF gates' range. The PMOS-led gates only conduct better higher up, so the IF nodes have no upper bound.
- vbias_test from 0.6 to 0.9 V is the range over which its gate stays under 3.8 kohm at ss_cold.
- The supply current at most 500 uA is the specification's 0.9 mW at the 1.8 V test supply.
- The IF difference within 40 mV is the specification's offset limit.

The table is written by `make tester-limits`, which runs the bench over these corners and `culvert/tester_limits.py` on its values; this one on commit c62f933 (run L), with every analog block from its extraction, in 6 min 33 s.
The skewed corners set the vbias_test limits, with samples from 0.672 V at test_sf_high to 0.771 V at test_fs_low, outside the 0.694 to 0.745 V of the sign-off corners alone.
With the LO idle the switching pair works as a DC differential pair, so if_p minus if_n spreads with a sigma near 27 mV and would fail about one good part in seven against 40 mV.
The difference is therefore read at the IF pins with the LO running, where it is the specification's offset.

## Quadrature mode

culvert_mixer_iq adds a second switching pair on the tail node x, driven by the LO at 90 and 270 degrees, with loads of its own (culvert_loads_iq, 16.6 kohm each, IF filter capacitors halved), so that the IF stage can reject the image at 401.5 MHz by combining I and Q.
It keeps culvert_mixer's transconductor, bias and current, so both modes draw the same supply power, and a second test mux reaches the Q outputs.

| pin | direction | function |
|---|---|---|
| vdd, vss, rf_in, test_out | as culvert_mixer | |
| lo_i_p, lo_i_n, lo_q_p, lo_q_n | input | 402.5 MHz LO at 0, 180, 90 and 270 degrees, lo_q_p leading lo_i_p, AC-coupled on chip |
| if_i_p, if_i_n, if_q_p, if_q_n | output | differential 1 MHz I and Q IF, each pair into the IF amplifier input |
| sel_0 to sel_5 | input | one-hot selects of x, if_i_p, if_i_n, if_q_p, if_q_n and vbias_test, pulled down on chip |

The LO at the pins must be four sines 90 degrees apart (300 mV peak open-circuit each from 50 ohm, as on the benches) or 25 % duty non-overlapping quadrature.
A 50 % duty quadrature, as a bare divide-by-2 gives it, keeps adjacent I and Q gates high together, so the tail current splits between them: with 50 % duty trapezoids through 50 ohm each branch loses 1.93 dB of gain at tt (run V).
With the LO as the pins require, the image rejection is IRR = (1 + 2 g cos phi + g^2)/(1 - 2 g cos phi + g^2), from the amplitude ratio g of Q to I and the phase error phi = arg(Q/I) + 90 degrees at the IF.

Figures are from run R (`.ci/run` on commit c42a8fe, `doc/runs/2026-12-25-signoff-iq-2.md`), with culvert_core_iq, culvert_bias and culvert_test_mux from their extractions, and from runs Y (`make crossings-iq`, `doc/runs/2026-12-25-crossings-iq.md`) and V (`make square-lo`, `doc/runs/2026-12-25-square-lo.md`), both on commit cb5cc8b before the core was drawn, with its leaves on their schematics and estimated wire loads.
The limits are the project's own.

| parameter | conditions | min | typ | max | unit | limit | source |
|---|---|---|---|---|---|---|---|
| conversion gain, I and Q branches | 1 mV at 403.5 MHz from the source, four-sine LO | 15.59 | 15.74 | 15.74 | dB | at least 10 | extracted layout, transient, R |
| conversion gain at the crossings | as above | 15.36 | | 15.71 | dB | at least 10 | schematic core, transient, Y |
| conversion gain, 50 % duty trapezoid LO | tt | | 13.75 | | dB | | schematic core, transient, V |
| supply power | quadrature LO running, test mode off | 0.231 | 0.321 | 0.482 | mW | at most 0.5 | extracted layout, transient, R |
| image rejection | tone at 403.5 MHz, nominal devices | 65.5 | 67.3 | 69.9 | dB | at least 30 | extracted layout, transient, R |
| image rejection, 30 mismatch samples | ss_cold | 43.0 | | 83.4 | dB | at least 30 | extracted layout, transient, R |
| I to Q amplitude ratio g, 30 mismatch samples | ss_cold, sigma 0.63 % | 0.986 | | 1.009 | | | extracted layout, transient, R |
| SSB noise figure of one branch, estimate | 50 ohm source through the match, 1 MHz IF | | 13.91 | 14.71 | dB | at most 24 | extracted layout, .noise and four-switch LPTV estimate, R |
| test pin minus routed node, six nodes | RF idle, 100 pF, from either rail | -0.005 | | 0.015 | mV | within 3 | extracted layout, transient, R |
| test pin settling | from either rail | 1.37 | | 13.31 | us | at most 20 | extracted layout, transient, R |
| test pin minus the node the six-channel sequencer selected | x, then if_i_p | -0.004 | | 0.008 | mV | within 3 | extracted layout and the sequencer's gate netlist, transient, R |
| bias start-up | supply ramps of 1 us and 100 us | | 1.40 | 3.81 | us | at most 10 | extracted layout, transient, R |

With the LO idle x sits at 0.34 to 0.47 V in this mode (runs R and Y), higher than in culvert_mixer because each switch carries half the current, so the tester window for x in the tester procedure applies to culvert_mixer only.
In culvert_top_iq the six-channel sequencer steps x, if_i_p, if_i_n, if_q_p, if_q_n and vbias_test from the same test_clk, test_rst_n and test_en pins, with the same 32-cycle dwell and break cycle as culvert_top.

![culvert_core_iq layout](plots/culvert_core_iq_layout.png)

culvert_core_iq measures 127.9 by 116.0 um (14835 um2), drawn by `layout/culvert_core_iq.tcl` (picture by `doc/plots/plot_layout.py` from the built GDS). Its four switches share one common-centroid row with dummies in the same diffusion, the I and Q loads are interdigitated in one array, and the I and Q outputs run to the IF filter capacitors along the top as mirror images about the centre line.

## Known limitations

- Every noise figure is an estimate, because ngspice has no periodic noise analysis. The densities come from `.noise` at the operating point with the LO at its common mode, so a change of the transconductor's, the loads' or the bias block's own noise over the LO period is not in it. The switches enter through the factors of "Periodic Time-Varying Noise in Current-Commutating CMOS Mixers" (Guo and Wen, 2011), Section 2 (beta_eff for their white noise, the n = 0 term for their flicker noise), with the tail node solved over the LO period.
- The core's extraction carries capacitance only, no wire resistance.
- The two-tone transient of the whole circuit is a record outside CI (about 20 min a corner); CI judges IIP3 on the model.
- The sequencer's transistor run covers one channel change and the break cycle; the whole sequence and the mode changes are simulated in Icarus.
- LVS drops shorted dummies and compares device totals, so the finger order and the dummies of the core's matched rows are held by the project's own measurement of the built GDS (`finger_order` bench).
- The quadrature mode's crossings and its 50 % duty LO run were made on the core's leaves' schematics before the core was drawn.
- `signoff/pending` was empty at runs S, Q and R.
