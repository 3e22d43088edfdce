# MK and MREF in three diffusions

MK (sources on nrb, drains on pb) and MREF (source on vss, drain on nb1) have no net in common on their diffusion strips.
Two fingers side by side in one diffusion share a strip, so any single diffusion that holds both devices has a gate between two different nets, which is a transistor that the schematic lacks and that LVS keeps.

The row is therefore three diffusions at the 2.29 um gate pitch, D K K K K D | D R R D | D K K K K D, where K is a 12 um finger of MK and R one of MREF.
Each diffusion ends in a dummy on its own outer net (nrb for MK, vss for MREF), so every active finger has a gate on both sides and the same length of diffusion, and the two centroids coincide.
The `finger_order` bench of `signoff/bias.toml` reads the inner dummies as part of the planned order and holds the outer ones to the row's diffusion and pitch.
Magic writes the whole nrb diffusion (34.8 um2) on the source of one MK dummy, as it does for x in the switching pair, which adds junction capacitance on nrb and does not move the reference current.
