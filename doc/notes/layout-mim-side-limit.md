# CIN split into two MIM halves

The input coupling capacitor was a single cap_mim_m3_1 of 31 x 31 um.
The kit's MIM generator allows at most 30 um a side and clamps a larger value to 30 um with only a warning, so the drawn capacitor would have been 900 um2 against the 961 um2 of the schematic and LVS would fail on its size.

CIN is now two 21.9 x 21.9 um capacitors in parallel, CINA and CINB in `culvert_transconductor`, both drawn in the layout.
Their area is 959.2 um2 against 961 um2, and with the kit's perimeter term the capacitance is 0.3 % above the single 31 um capacitor.
`layout/culvert_core.tcl` stops with an error when any MIM side is over 30 um, before the generator is called.
