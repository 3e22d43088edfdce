# Guard ring vias on two sides only

The res_high_po generator can put mcon and metal1 on each side of its ptap ring (viagt, viagb, viagl, viagr).
With all four sides set, the rings of the loads, RG and RLOP/RLON showed mcon spacing below 0.19 um (mcon.2) and metal1 slivers under 0.14 um (met1.1) at every corner.

Only two opposite sides now get vias: top and bottom for the upright load array, left and right for RG and the RLO pair, which are turned by 90 degrees so those sides face the vss rail.
Every ring still reaches the vss rail in metal1 from its lower side.
