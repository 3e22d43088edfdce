# Metal1 area of the unused switch gate contacts

The nfet_01v8_lvt generator contacts gates shorter than 0.26 um at alternate ends, one contact a finger.
In the switching pair each finger pair (one M1A, M1B, M2A or M2B) is joined by a poly bar above the row, and gp and gn are wired on the upper contacts only.
The four lower contacts were left as lone metal1 pads of 0.29 x 0.23 um (0.067 um2), below the 0.083 um2 of met1.6, and Magic's full rules flagged each.

Each lower pad is now extended to 0.29 x 0.34 um.
The pads stay on their own gates through the poly and carry no wiring.
