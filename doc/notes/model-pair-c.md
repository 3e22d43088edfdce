# Model: the switching pair's c against the transistors

The model bench measures the pair's c in its whole-circuit conversion transient, beside the c of the model.
It writes a copy of the netlist (`probed.spice` in the run folder) with a 0 V source in series with the drain fingers of M3 at x and one in series with the drain fingers of each switch side at if_p and if_n, placed in whichever cell holds the fingers.
The pair's c is the 1 MHz component of the difference of the two drain currents over the 403.5 MHz component of M3's drain current, both on exact bins of the 2 us window.
The sources change no node voltage, and the same run gives the transistor gain that `model_gain_agreement` holds the model against.

The model's c is taken per current that M3 delivers to the tail, the same quantity, and its gain is c Gm d Zload kin, with d the share of M3's short-circuit current (Gm with x held) that reaches the moving tail.

## What was seen

Finding M1 of the design review compared the model's c with the two-tone check of the bench, which divides the pair's IF current by the current injected at x.
M3 takes part of that current, so the check reads low (0.5771 at tt against 0.5944 from the probes).
Against the probed c, the earlier model read +0.04, -0.12 and +0.29 dB at tt, ss_cold and ff_hot on the current layout.
The agreement at tt came from two omissions of opposite sign.

## Experiments

Each row is a transient of the whole mixer at tt with the probes, or a model solution from the bench's own inputs, on the layout with the switch dummies tied to x.
"Drains held" replaces the IF load by ideal sources at the operating IF voltages.
"M3 removed" holds M3's drain at the mean of x and feeds x with an ideal DC sink of M3's current and an ideal RF current.
The transients ran at reltol = 1e-5 or tighter.

| case | c on transistors | c of the model |
|---|---|---|
| whole mixer | 0.5944 | 0.5898 |
| drains held | 0.6137 | 0.6099 |
| drains held, M3 removed | 0.6179 | 0.6135 |
| switches alone, ideal gates and drains, 100 fF at x | 0.6101 | 0.6104 |

The last row shows that the tail solution, fed with the switches' conductances from DC tables and their capacitance at its mean over the period, reproduces the devices to 0.005 dB.
The model's remaining error comes from what surrounds the pair.

The causes, with their share of c at tt:

| effect | change in c of the model |
|---|---|
| gmb and gds of each switch in its source conductance (gm only before) | +0.08 dB |
| drains on the IF load, through the pair's own output conductance of 10 uS against 7.6 kohm | -0.31 dB (transistors -0.28 dB) |
| M3's conductance at x (34 uS) and the current M3 draws back from the tail voltage (d = 0.973) | +0.11 dB |
| Cp read at each harmonic's frequency instead of at the LO only | +0.01 dB |

The IF load is the largest term.
A switch in saturation has gds near 86 uS at the top of the LO swing, and while both conduct the IF voltage on the drains drives current through the pair and back through the other drain.
The pair then shunts its own load, so less of its IF current reaches the load.
gmb and gds raise each switch's source conductance by about 15 % at its peak, so less of the tail current is lost to Cp.
M3's admittance at x (135 uS, of which 34 uS is conductance) loads the tail like Cp, and the RF voltage on x draws 2.7 % of M3's short-circuit current back into its drain.

Cp falls from 168 fF at the LO to 152 fF at twice the LO and stays within 1 fF of that up to 4 GHz.
With M3 removed it falls only from 114 to 110 fF, so most of the step goes with M3, whose gate sits on the input network that resonates near the RF.
The switches' own capacitance at x changes over the LO period (31 to 40 fF for the pair against 40 fF at the probe's bias), and the dummies tied to x fall from 46 to 43 fF over the swing of x.
Taken into the held-drain case, the switches' part moves c by +0.014 dB, so neither is carried.
The LO ports move the gates with x by 1 to 3 %, and driving the gates from ideal sources with the same waveforms moved c by 0.004 dB.
About 0.04 dB of the held-drain gap is not explained by these runs.

## Fix

`lptv.periodic()` takes each switch's source conductance (gm + gmb + gds), its gds against the drain voltages, the complex IF load between the drains, a shunt conductance at x and a Cp that depends on frequency.
The drains move at the IF only, so the load divides every transfer function by 1 + Zload g_out / 2, where g_out is the pair's output conductance from the solution.
`model.switching()` adds M3's admittance at x, measured by driving the tail probe with x held, and returns c per delivered current and d.
The bench reads gm, gds and gmb of each side from DC tables of the same fingers, and Cp from an AC probe at each harmonic frequency up to 80 times the LO.
The noise estimate keeps the tail of the noise bench (gm only, Cp at the LO, drains held), so its c_gain differs from the model's c.

The whole-mixer transient of the model bench runs at reltol = 1e-5.
At the default, the time steps left the pair's c 0.6 % and the gain 0.05 dB high, and reltol = 1e-6 moves neither by more than 0.03 %.

## Results

| corner | c of the model | c on transistors | c, model minus transistors (dB) | gain of the model (dB) | gain on transistors (dB) | gain, model minus transistors (dB) |
|---|---|---|---|---|---|---|
| tt | 0.5898 | 0.5944 | -0.067 | 13.38 | 13.48 | -0.100 |
| ss_cold | 0.5850 | 0.5910 | -0.089 | 13.17 | 13.30 | -0.129 |
| ff_hot | 0.5850 | 0.5860 | -0.015 | 13.38 | 13.39 | -0.014 |

The project holds the model's c within 0.15 dB of the pair's c at every corner.
The band is 0.06 dB wider than the largest error seen, and an IF load left out of the model (0.28 dB on transistors) falls outside it.
The model's gain is held within 0.3 dB of the transistors by a second row of the project's own.

The figures were made with `signoff sim signoff/culvert.toml model --corner CORNER` at tt, ss_cold and ff_hot.

## Checks

| test | answer |
|---|---|
| square-wave pair with a shunt Gs at the tail, gds on the conducting switch, resistive and complex load | c = (2/pi) G / (G + Gs) divided by 1 + Zload gds Gs / (2 (G + Gs)) |
| square-wave pair with nothing else at the tail | no output conductance, c = 2/pi |
| source conductance doubled | the same P and G as Cp halved |
| cosine-steered pair with Cp and shunt that differ by frequency | P_-1 and P_1 from the tail admittance at 403.5 and 401.5 MHz |
| M3 conductance on a square-wave pair | d = G / (G + Gs) and c = 2/pi |
| currents with DC, LO feedthrough and a common IF part | the pair's c exactly, in both drain orders |
| flat and hierarchical core | probes on M3's and each side's drain fingers only, in their own cells |
| garbled tail parts, a missing finger, no RF in the tail current | an error |
