# MRG drawn at eight times its width

The planted fault `gm_replica_full_size` draws MRG at the full size of M3, 72 um in eight fingers.
In its first layout the script passed the total width to the kit's generator, whose `w` is the width of one finger, so the patched copy held eight 72 um fingers.
`signoff run signoff/bias.toml --only drc,lvs,pex` on the patched copy in a scratch folder failed met1.2 at the ends of MRG's gate bar, which then lay across the far taller device, and LVS did not match.

The script now takes MRG's total width and finger count and gives the generator the width of one finger, so the patched copy draws eight 9 um fingers and passes DRC and LVS.
The other devices of the bias were already given their finger widths.
