# Coil resistance could not be computed

The bench rf source computed the coil's series resistance as `{2*pi*frf*lcoil/10}` from its subcircuit parameters.
ngspice stopped with "Cannot compute substitute" because `pi` is not defined in parameter expressions there.
The expression now writes 2 pi as 6.283185307.
