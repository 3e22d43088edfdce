# Metal3 kept 1.34 um from the MIM plates

Magic's full rules require metal3 that is not a capacitor's own bottom plate to stay 1.34 um from its capm (capm.11), far more than the 0.3 um metal3 spacing.
The first g route ran in metal3 along the top of the device band 1.05 um below the CCN plate and was flagged over its whole length.

The band's metal3 runs (g, and the gp and gn turns into CCP and CCN) now sit at 1.45 um from the capm edges of row 2, and they enter a bottom plate only where they belong to its net.

The quadrature core met the same rule again. Its gate risers ran in metal3 0.55 um beside the lower coupling capacitors, and the riser of each lower capacitor's own gate was flagged along the 15 um where it runs beside the plate before entering it, because capm.11 counts metal3 outside the plate as unrelated even on the plate's own net (`signoff run signoff/core_iq.toml --only drc,lvs`, 14 marks). The coupling capacitor columns now stand 13.8 um from the spine, which leaves 1.65 um from each capm edge to the nearer riser.
