# Mirror fingers kept at their schematic width

The first drawn pfet mirror put MP1 and MP2 in four fingers of 4 um each (W = 16 um, nf = 4), for a row A A B B B B A A like the switching pair's.
With RB already in eight units, an operating point of the old and new schematics side by side showed the loop current 1.4 % higher but the vgm, vlocm and vbias_test branches 3.4 % lower at tt and 3.8 % lower at ss_cold, past the 2 % that a change of finger width may cost.
The kit's pfet_01v8 model is binned by the width of one finger, so MP2 at 4 um fingers no longer mirrors MP3 and MP4 at 6 um and MP5 at 4.8 um with the ratios the branch sizes were set with.
Of the loop's rise, only 0.1 % came from the new fingers, since MP1 and MP2 stayed alike.

MP1 and MP2 keep their two 8 um fingers, and the row is D A B B A D.
Its two sources are on vdd between an A and a B finger, MP2's drain is the centre strip, and MP1's drains are the row's outer strips, so the end dummies sit on nb1 with every terminal on that net.
MP3 and MP4 share a second row, D C C E E D, and MP5 a third, D F F F F D, each at its own finger width with dummies on vdd.
With this row the branch currents differ from the old schematic only by the change of RB (design note on RB drawn as eight units of the replica array).
