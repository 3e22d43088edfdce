# LO coupling into the transconductor gate

The first extraction of the drawn core (commit 42529cc) gave a differential IF offset of 3.5 mV at tt with no mismatch, where the schematic gives none.
In the whole sign-off run on that commit (`make signoff`) the mean of the offset bench's 30 samples at tt was 3.4 mV and its upper 3 sigma bound 18.9 mV, against 13.3 mV on the schematic.

The cause was 2.17 fF from g (the gate of M3) to gn, against 0.02 fF to gp.
The g route ran in metal3 along the lower edge of the CCN plate, whose bottom plate is gn, and the CINa bottom plate (g) faced the CCN bottom plate strip across a 2.5 um gap.
The LO on gn then reached the gate of M3, and the switching pair mixed it with itself into a DC offset.
Removing that one capacitor from the extracted netlist brought the offset down to 0.17 mV, which confirmed the path.

The g route was moved 1.6 um further from the plate, and a metal3 shield on vss was drawn between the route and CCN, running up the gap between CCN and CINa into the CFN bottom plate, which is on vss.
The coupling fell to 0.71 fF and the nominal offset to 1.15 mV at tt (`signoff sim signoff/culvert.toml offset --corner tt --samples 0`).
The rest is fringing over the shield; it was left, since it is 3 % of the offset limit.
