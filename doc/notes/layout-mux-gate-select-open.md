# Select open at the gate nfets of if_n and vbias_test

The gate nfet of each channel of `culvert_test_mux` (MN0 to MN3) is contacted below the nfet row, and its gate tap is joined in metal2 to the channel's corridor, which carries sel_k down to its metal3 track.
The corridor was first drawn from its track up to the inverter's gate tap.
The tracks of sel_2 and sel_3 lie at 1.4 and 2.2 um, above the gate taps at 0.6 um, so in those two channels the corridor started above the run from the gate tap and the two never met.

LVS found the two gates open (`signoff run signoff/test_mux.toml --only drc,lvs,pex`):

```
18 nets in the layout, 16 in the schematic; in the layout, port sel_2 lacks 1 nfet_01v8 gate;
in the layout, port sel_3 lacks 1 nfet_01v8_lvt gate
```

Each corridor now reaches down to the lower of its track and its gate tap, and LVS matches.
The same run passed DRC, which cannot see an open gate.
