# Supply power over half a milliwatt at ff_hot

The run on commit 389af68 read 0.508 mW at ff_hot with the LO running, over the half milliwatt of the headline, while the specification's power row is set at tt only (0.334 mW).
The bias reference current rises to about 14 uA at ff_hot against 10 uA at tt, and every mirrored branch rises with it at the higher supply.

The vgm replica (MP3, MRG and its Rs replica) and the vlocm branch (MP4, MRS and RX) each drew 15 uA at tt, more than either needs, because each only sets a gate voltage with no load current.
Both now run at 7.5 uA: MP3 and MP4 go from four to two fingers, MRG from one finger of M3 to half of one, the Rs replica from four to eight Rs units in series (16 Rs), MRS from 5 to 2.5 um, and RX from one res_high_po of L = 85 um to two in series.
Each replica so keeps its current density and its voltage drop, and vgm and vlocm stay where they were.

With `signoff sim signoff/culvert.toml conversion` at ff_hot the power fell to 0.4705 mW and the gain read 13.59 dB (13.54 dB before), and 30 fixed-seed mismatch samples at ff_hot gave 0.446 to 0.490 mW.
The start-up at ss_cold settled in 3.92 us and the test mux's pin error at ss_cold was -0.091 mV, both as before.
The two bias faults were regenerated to apply to the new schematic; `gm_replica_full_size` now sets the replica to the full size of M3 against one sixteenth.

Rows supply_power_every_corner (at most 0.5 mW) and conversion_gain_target (at least 13 dB) of `signoff/culvert.toml` hold both at every corner.
The sign-off run on commit bed986e read 0.315, 0.228 and 0.471 mW at tt, ss_cold and ff_hot.
