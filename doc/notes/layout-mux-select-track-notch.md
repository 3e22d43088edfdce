# Metal2 notch at the sel_3 corridor of the test mux

In `culvert_test_mux` each select leaves the inverter's gate tap in metal2 and runs down a corridor to its metal3 track over the vss rail.
The tracks step up by 0.8 um from sel_0 to sel_3, so the sel_3 track (2.2 um) came within 0.4 um of the gate tap (2.6 um).
The 0.4 um metal2 pad of the via onto the track then ended 0.05 um below the metal2 run from the corridor to the gate tap, and the two shapes of the same net left a notch that both decks flag as a spacing error.

`signoff run signoff/test_mux.toml --only drc` showed it:

| deck | rule | count |
|---|---|---|
| Magic, full rules | met2.2, metal2 spacing under 0.14 um | 6 |
| KLayout | m2.2, min. m2 spacing 0.14 um | 1 |

The gate taps now sit at 2.75 um, so the via pad and the run from the gate tap are 0.15 um apart in every channel.
The tap is still 0.4 um clear of the test_out via beside it, and the block passes both decks with no error.
