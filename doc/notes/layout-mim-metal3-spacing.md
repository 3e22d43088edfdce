# Metal3 kept 1.34 um from the MIM plates

Magic's full rules require metal3 that is not a capacitor's own bottom plate to stay 1.34 um from its capm (capm.11), far more than the 0.3 um metal3 spacing.
The first g route ran in metal3 along the top of the device band 1.05 um below the CCN plate and was flagged over its whole length.

The band's metal3 runs (g, and the gp and gn turns into CCP and CCN) now sit at 1.45 um from the capm edges of row 2, and they enter a bottom plate only where they belong to its net.
