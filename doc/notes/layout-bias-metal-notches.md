# Metal notches at the bias's via stacks

The first full build of `layout/culvert_bias.tcl` failed DRC in three places, all of them notches between two shapes of one net.
`signoff run signoff/bias.toml --only drc,lvs,pex` reported met2.2 and m2.2 at the pb via above the MP1/MP2 gate bar, met1.2 and m1.2 beside the via where nb1 comes down onto the nb1 bar of the MK/MREF row, and a batch run of Magic's full rules on the GDS found met1.2 where a ring strap met the lower gate contact of MSU.

A 0.30 um met2 wire joined the 0.32 um via square to the pb track 0.11 um below it, which left 0.01 um steps with 0.11 um of space on each side.
The nb1 via sat 0.135 um from the met1 stub of an MK gate, under the bar that joins both.
The strap was drawn as a wire, whose ends run half a width past the points given, and reached 0.11 um from the gate contact.

The vertical wires onto via squares are now as wide as the squares, the nb1 via was moved 0.55 um along the bar and is reached through met2, and the straps are drawn as rectangles that end on the rings.
