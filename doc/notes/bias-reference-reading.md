# Bias reference current read from RB

Every bench printed the bias reference current as the drain current of MREF (`@m.xdut.xbias.xmref...[id]`).
A drawn culvert_bias is simulated from its Magic extraction, a flat subcircuit whose devices are renumbered, so that probe no longer exists once the bias has a layout.
Its nets keep the schematic's names, so the benches now read the current from nrb, the node between MK's source and RB.

`bench_iref_reading` in the bench parts gives the current in uA as a voltage at iref (1 V per uA).
It feeds 10 uA into its own copy of RB (res_high_po, W = 1.41 um, L = 22 um) and forms 10 v(nrb)/v(rsense) in a B source, which senses nrb without loading it.
The copy follows the resistor corner and the temperature as RB does, as the copy in `bench_iref_nominal` does.
Each bench places the reading at its top level on the hierarchical node, for example `xiref iref xdut.xbias.nrb 0 bench_iref_reading`, which ngspice accepts on an instance line and which names the same net in the schematic and in a flat extraction.
A bias without a net nrb leaves the node floating and ngspice stops with a singular matrix at xdut.xbias.nrb, so the run is void and no figure is printed.
The printed name iref_ua and the 30 % window are unchanged.

## Difference from MREF's current

With nominal devices the reading is MK's current, 0.07 % above MREF's at tt (10.088 against 10.081 uA) and 0.20 % above it at ss_cold (7.971 against 7.955 uA), from the PMOS mirror's drain voltages.
Under mismatch the bench copy of RB is a sample of its own, so the reading also differs from MREF's current by RB's mismatch against the copy and by the mirror's (MK's branch against MREF's).

The offset bench was run at tt with 30 fixed-seed mismatch samples, on a working copy whose deck also printed the drain currents of MREF and MK (`let iref_mref_ua = mean(win*@m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id])/share*1e6` and the same for xmk), with `signoff sim signoff/culvert.toml offset --corner tt`.
That working copy is not kept in the project.

| ratio over the 30 samples | mean | sigma | lowest | highest |
|---|---|---|---|---|
| reading over MREF's current | 1.0021 | 0.90 % | 0.9848 | 1.0181 |
| MK's current over MREF's (mirror) | 1.0001 | 0.76 % | 0.9854 | 1.0164 |
| reading over MK's current (copy of RB against RB) | 1.0020 | 0.55 % | 0.9887 | 1.0135 |
| reading over nominal | 1.0104 | 1.44 % | 0.9854 | 1.0444 |
| MREF's current over nominal | 1.0085 | 1.99 % | 0.9679 | 1.0496 |

The reading stays within 1.9 % of MREF's current in every sample, against a window of 30 %, so it serves the 30 % rule as MREF's current did.
As a printed figure it is RB's current, which the constant-gm law sets and which MP2 and the replica branches mirror, with a 0.55 % sigma from the bench copy, and it may be quoted to about 1 %.

## Start-up settling

The startup bench measures when the reference current comes within 2 % of its final value, and it now measures RB's current.
On supply ramps the current creeps toward its final value, and the two branches creep a little apart, so the 2 % crossing moves.
At the crossing of the 100 us ramp at tt, RB's current is 2.00 % below its final value and MREF's is 2.08 % below its own.
At tt the settling fell from 0.355 to 0.320 us on the 1 us ramp and from 1.764 to 1.478 us on the 100 us ramp, and at ss_cold from 0.594 to 0.558 us and from 3.925 to 3.835 us (`signoff sim signoff/culvert.toml startup --corner tt,ss_cold`).
The start-up injection MSU carries under 1e-17 A at both crossings of that ramp, so the change comes from the mirror and not from the start-up circuit.

## Other figures

Every bench was run at tt before and after the change with `signoff sim CONFIG BENCH --corner tt`, with the mismatch samples of the rows that have them, startup and test_mux at ss_cold as well, and two_tone from its own configuration.
Gain, power, noise, offset, the routed nodes, the test pin, the model and the two-tone products printed the same values, apart from two small changes.
The test pin error with the LO running moved from -0.0303 to -0.0315 mV, and the model's agreement with the transistors from -0.1005 to -0.1017 dB in gain and from -0.0671 to -0.0675 dB in c.
The reading draws no current, so both changes are numerical.
Its nodes take part in ngspice's convergence and time-step control, which sets the last digits of these long transients.

## RB drawn in units

The copy in both bench parts was first one resistor of L = 22 um, as RB was on the schematic.
Each res_high_po has a head resistance of about 220 ohm, so RB drawn as eight units of L = 1.66 um in series is 1.2 % lower than the single resistor (5282 against 5345 ohm at tt, 0.988 to 0.986 over the three corners).
The copies in `bench_iref_reading` and `bench_iref_nominal` are now eight units of L = 1.66 um in series, as RB is drawn, and the nominal law takes 5282 ohm at tt.
