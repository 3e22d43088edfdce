# RB drawn as eight units of the replica array

The drawn bias places RB in one res_high_po array with the vgm replica resistors RRG, whose unit is 1.66 um long at w = 1.41 um, the unit of Rs that RRG copies at one sixteenth.
The single 22 um RB of the schematic is 13.25 such units, and LVS merges series resistors by adding their lengths, so no whole number of units matches it within the 1 % that LVS allows.
A count of units chosen by length would also miss the value, because every unit carries its own pair of heads (about 220 ohm of the 650 ohm of a 1.66 um unit at tt).

RB is now eight 1.66 um units in series in the schematic (RB1 to RB8), the same as RRG, and the array holds the sixteen units as A A B B B B A A A A B B B B A A between a dummy at each end.
Eight units give 5.28 kohm at tt against 5.34 kohm for the 22 um resistor (an operating point with 10 uA through each), so the loop current rose by 1.36 % at tt, 1.28 % at ss_cold and 1.64 % at ff_hot, and every mirrored branch moved by the same fraction.
These figures come from operating points of the old and new schematics side by side in a working deck that is not kept in the project.

The bench parts `bench_iref_reading` and `bench_iref_nominal` first divided by a copy of the 22 um resistor, so on the drawn bias the reading was 10.10 uA at tt where the device current is about 10.22 uA (`signoff sim signoff/bias.toml bias_startup --corner tt`).
Both copies are now eight 1.66 um units in series, and the nominal law takes 5282 ohm at tt, so the reading follows RB's drawn form.
With the drawn bias the conversion bench at ff_hot read 0.4786 mW against 0.4705 mW before (`signoff sim signoff/culvert.toml conversion --corner ff_hot`), and its 30 mismatch samples there reached 0.5057 mW in one sample; the project's power row holds the nominal device at each corner.
