# culvert-mixer

culvert-mixer is the receive down-converter of a 402 to 405 MHz implant radio, built on SKY130 (sky130A) at transistor level.
An NMOS common-source transconductor with resistive degeneration turns the RF pad voltage into a current, an nfet_01v8_lvt pair commutates it at the 402.5 MHz LO, and res_high_po loads give a differential 1 MHz IF.
A constant-gm beta multiplier sets the transconductance against a res_high_po resistor, so the conversion gain is a ratio of res_high_po resistors and holds over process and temperature.
A transmission-gate mux routes four DC nodes to one test pin for production test.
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

## Ports of culvert_mixer

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| rf_in | input | RF pad, 402 to 405 MHz, from 50 ohm through the off-chip coil |
| lo_p, lo_n | input | 402.5 MHz LO, 300 mV peak each side from 50 ohm, AC-coupled on chip |
| if_p, if_n | output | differential 1 MHz IF, into the IF amplifier input |
| test_out | output | analog test pin, 100 pF tester load |
| sel_0 to sel_3 | input | one-hot mux selects (x, if_p, if_n, vbias_test), pulled down on chip |

## Cells

| cell | source | contents |
|---|---|---|
| culvert_transconductor | `xschem/culvert_transconductor.sch` | M3, Rs, Rg, Cin (two halves), Cmatch |
| culvert_switches | `xschem/culvert_switches.sch` | M1 and M2, each in two halves for the common-centroid row, LO coupling capacitors and bias resistors |
| culvert_loads | `xschem/culvert_loads.sch` | load resistors and IF filter capacitors |
| culvert_bias | `xschem/culvert_bias.sch` | beta multiplier (K = 4), start-up, vgm, vlocm and vbias_test branches |
| culvert_test_mux | `xschem/culvert_test_mux.sch` | four transmission gates with local inverters and select pull-downs |
| culvert_core | `spice/culvert_core.spice`, drawn by `layout/culvert_core.tcl` | hand-written SPICE: transconductor, switches, loads; its layout is drawn in Magic from the kit's device generators |
| culvert_mixer | `spice/culvert_mixer.spice` | hand-written SPICE: core, bias, test mux |

The xschem netlists are written to `build/xschem/` by the Makefile, and `make layout` runs the Magic script in batch and writes the whole hierarchy of culvert_core as GDS to `build/layout/culvert_core.gds`.
culvert_bias and culvert_test_mux carry estimated wire loads and the kit symbols' junction areas; the three core leaves carry none, because every bench simulates the core from its extraction, which gives them.
The bench-side parts in `benches/bench_parts.spice` (the 50 ohm RF source with its Q = 10 coil and pad capacitance, the two 50 ohm LO sources, the IF amplifier input model, the 100 pF test pin load, the select drive) are the only ideal elements, and none of them is part of the IP.

## Running

| command | what it does |
|---|---|
| `make conversion` | installs the Python packages, builds the netlists and runs the conversion bench at tt, printing gain, power and the bias reference current |
| `make test` | the same set-up and the layout, then the Python tests, `signoff run` whole on `signoff/culvert.toml` and on `signoff/core.toml`, and prints `signoff/pending` (this is what `.ci/run` calls) |

Both need ngspice, xschem, Magic, the sky130A PDK under `$PDK_ROOT` and the sign-off tool `signoff` on the path.
`make plots` draws the layout picture from the built GDS with `$PYTHON_EXE`, which has the klayout module.
`signoff` is the project's sign-off: only a last line of SIGNOFF PASS is signed off.
While rows or parts are open its last line is SIGNOFF OPEN, and `signoff/pending` lists each open item with its reason.

## Results

Every figure here comes from the schematic: each leaf cell is simulated as transistors from its xschem netlist, and no layout exists yet.
The corner figures were made by the sign-off run of 2026-12-24 on commit d52312d (`signoff run signoff/culvert.toml`, recorded in `doc/runs/2026-12-24-signoff-run.md`).
Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, high resistors and capacitors) and ff_hot (ff, 1.98 V, 85 C, low resistors and capacitors).

| figure | limit | tt | ss_cold | ff_hot | from | run |
|---|---|---|---|---|---|---|
| conversion gain, RF pad to differential IF (dB) | at least 10 | 13.27 | 13.06 | 13.29 | schematic, transient (`conversion`) | signoff run 2026-12-24, d52312d |
| SSB noise figure, estimate (dB) | at most 24; stretch 18 at tt | 12.39 | 12.62 | 13.13 | schematic, `.noise` and the LPTV estimate (`noise`) | signoff run 2026-12-24, d52312d |
| supply power, LO running, test mode off (mW) | at most 0.9; stretch 0.6 and 0.5 | 0.306 | not a row | not a row | schematic, transient (`conversion`) | signoff run 2026-12-24, d52312d |
| differential IF offset, mean and 3 sigma of 30 samples (mV) | within 40 | -13.1 to 12.1 | not a row | not a row | schematic, mismatch (`offset`) | signoff run 2026-12-24, d52312d |
| test pin error, worst of every node and case (mV) | within 3 | -0.027 | -0.081 | -0.019 | schematic, transient (`test_mux`) | signoff run 2026-12-24, d52312d |
| test pin settling, worst (us) | at most 20 | 11.0 | 12.9 | 9.7 | schematic, transient (`test_mux`) | signoff run 2026-12-24, d52312d |
| gain change with the mux present but off (dB) | within 0.2 | not a row | not a row | -0.006 | schematic, transient (`mux_loading`) | signoff run 2026-12-24, d52312d |
| bias start-up, worst of the 1 us and 100 us ramps (us) | at most 10 | 4.76 | 5.85 | 3.94 | schematic, transient (`startup`) | signoff run 2026-12-24, d52312d |
| input IIP3 (dBm) | at least -18 at ss_cold and ff_hot | open | open | open | the model, not built yet | none |
| model gain minus transistor gain (dB) | within 0.5 | open | open | open | the model, not built yet | none |
| sequencer bench, reset test and flow | as locked | open | open | open | the sequencer, not built yet | none |

The conversion gain row is written for the extracted core. Until the core is drawn it is judged on the schematic, and the layout stands in `signoff/pending`.
The noise figure is an estimate from `.noise` at the quiescent point and the linear periodic time-varying method of "Periodic Time-Varying Noise in Current-Commutating CMOS Mixers" (Guo and Wen, 2011), Section 2, because ngspice has no periodic noise analysis.
At tt the estimate reads c = 0.643, alpha = 0.879 and Cp = 116 fF, and the transconductor gives 76 % of the output noise.

![conversion gain by corner](doc/plots/gain_by_corner.png)
![IF output at tt](doc/plots/if_output_tt.png)

The plots are drawn by `doc/plots/plot_results.py` from the same run.

## Crossings

The conversion bench was run once at crossings of the specification's ranges that the locked corners do not reach, and the offset bench once at ff_hot with 300 samples.
The runs are recorded in `doc/runs/2026-12-24-crossings.md` (commit d52312d, schematic) and are not part of CI.

| crossing | conversion gain (dB) | if_p, LO idle (V) | x, LO idle (V) | reference current (uA) |
|---|---|---|---|---|
| ss, 1.62 V, 85 C, low resistors and capacitors | 13.14 | 1.090 | 0.330 | 13.3 |
| ff, 1.62 V, 85 C, low resistors and capacitors | 13.00 | 1.112 | 0.323 | 12.8 |
| ss, 1.62 V, 0 C, low resistors and capacitors | 13.06 | 1.210 | 0.265 | 11.0 |
| ff, 1.98 V, 85 C, high resistors and capacitors | 13.38 | 1.455 | 0.343 | 9.9 |

| crossing | offset, mean minus and plus 3 sigma (mV) |
|---|---|
| ff_hot, 300 samples | -15.6 to 14.7 |

Not run yet: tt at 0 C and 85 C, and the test mux and start-up benches at the crossings.

## Status

Built: the five leaf cells, culvert_core and culvert_mixer, the benches for every transistor row, and the noise estimate.
Not built yet: the Python model, the test sequencer and its flow, the drawn core, the planted faults and the datasheet.
Each open row and part is listed in `signoff/pending` with its reason.
The design review's findings and the test or run that covers each are in `doc/design_review.rst`, and each design failure met is described in `doc/notes/`.
