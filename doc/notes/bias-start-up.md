# Bias loop held at a false point when cold

The first start-up of `culvert_bias` used one pull-up pfet (W = 0.42 um, L = 20 um) on the detector node and an nfet that joined pb to nb1 while the detector was high.
At ss_cold the conversion bench read a reference current of 0.28 uA, and a supply-ramp run of the bias alone at tt and 0 C settled at 3.3 uA with the start-up still on.

Two causes were found.
The L = 20 um pfet has no valid model bin at ss: ngspice stops with "Pclm is not positive" and the device carries no current, so the detector never fired.
The injection device, when on, shorts the pfet mirror's gate node to nb1, and the loop finds a stable point there at low temperature.

The pull-up is now two pfets of W = 0.42 um, L = 8 um in series (0.4 to 1.1 uA over the corners), and the start-up nfet feeds nb1 from vdd.
The detector nfet sinks a sixth of the loop current, so the start-up turns off once the loop passes roughly a quarter of nominal.
The bias now reaches 7.7 to 13.8 uA at every corner and crossing tried, and the startup bench settles in under 6 us.
