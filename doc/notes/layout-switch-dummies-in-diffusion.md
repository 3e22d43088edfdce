# Switching pair dummies in the row's diffusion

The switching pair's dummies were two nf = 2 devices on their own diffusion islands, 0.30 um beyond each end of the nf = 8 row.
The outer fingers of M1A and M1B then ended at a diffusion edge 0.145 um past their source strips, while every inner finger had diffusion on both sides.
The A fingers so differed from the B fingers in length of diffusion and stress, which is a systematic offset and gm step that mismatch sampling cannot show.
DRC and LVS passed, because LVS drops shorted dummies and compares device totals.

The pair is now one nf = 12 row, D D A A B B B B A A D D, in which each dummy pair continues the diffusion at the 0.49 um gate pitch.
The dummies' gates and strips are tied to x rather than vss.
The row's end strips are sources on x, so a dummy gate on vss beside them would be a real device from x to vss, which LVS keeps and the schematic does not have.
With every terminal on x each dummy is a shorted device, and LVS drops it as before.

The dummies add two strips and two gates at each end to the tail node.
At tt on the extracted core, against the same tree with the islands, the noise bench's Cp rose from 122.9 to 167.9 fF, the conversion gain fell from 13.71 to 13.53 dB and the SSB noise figure rose from 13.01 to 13.16 dB.
Supply power stayed at 0.315 mW, and the IF offset over 30 samples (mean and 3 sigma) moved from -14.9 to 16.7 mV to -15.2 to 15.9 mV.

About 25 fF of the 45 fF comes from the extraction rather than the layout.
Magic writes the whole diffusion of the x net (23.49 um2, 169.5 um) on the source of one dummy, whose source and drain are the same net, while every other device on x keeps its own share.
The tail so carries 19.9 um2 and 143 um of junction twice, which in ngspice is 25 fF at 0.32 V and 403 MHz on an nfet_01v8_lvt.
The benches simulate the extraction as written, so their Cp, gain and noise figure err on the pessimistic side by that amount.
