# vlocm's bias noise counted at one gate

The noise bench took the gate noise at one switch gate and counted only the devices that touch a gate net, so the noise of the vlocm branch, which reaches both gates through Rlo, was left out.
Adding every generator of the bias block at that one gate raised the estimate at tt from 13.04 to 26.82 dB, with 96 % of the output noise in the LO port term (`signoff sim signoff/culvert.toml noise --corner tt`).
At 1 MHz vlocm carries about 150 nV/sqrt(Hz) from the bias loop (MREF, MK, RB and the PMOS mirror) through MP4, twenty times Rlo's own noise.

That noise is common to both gates, and the switching instants move with the difference of the gate voltages, so it cancels in a symmetric pair.
The bench now runs `.noise` across the two gates and takes half of that density as one gate's share.
Rlo and the LO sources count as before, and vlocm's bias counts by the part that differs between the gates, about 3 pV/sqrt(Hz) on the extracted core at tt.
The estimate at tt returned to 13.06 dB.
Each Rlo, found as a core resistor that touches a switch gate, must show noise across the gates, or the bench fails.
