# NMOS-led gate dead at the top of the vbias_test range

The vbias_test gate was to be NMOS-led, for a node between about 0.6 and 0.9 V.
A DC sweep of single devices at ss, 1.62 V and 0 C, with bodies at the rails, gave these on-resistances for W = 1 um:

| device | at 0.6 V | at 0.9 V | at 0.95 V | at 1.4 V |
|---|---|---|---|---|
| nfet_01v8, L = 0.15 um | 5.2 kohm | 2.2 Mohm | 12 Mohm | |
| nfet_01v8_lvt, L = 0.15 um | 2.7 kohm | 195 kohm | 800 kohm | |
| pfet_01v8, L = 0.15 um | | 219 kohm | 98 kohm | 6.7 kohm |
| pfet_01v8_lvt, L = 0.35 um | | 22 kohm | 18 kohm | 6.9 kohm |

At 0.9 V no NMOS of reasonable width meets 5 kohm, because body effect leaves it almost no overdrive at 1.62 V.
The standard pfet is no better at the bottom of the IF range (0.95 V).

The vbias_test gate is therefore an nfet_01v8_lvt (W = 2 um) for the bottom of the range and a pfet_01v8_lvt (W = 6 um, L = 0.35 um) that carries the top.
The IF gates are led by a pfet_01v8_lvt of W = 5 um, L = 0.35 um, with a minimum nfet_01v8 beside it.
At ss_cold the gates now stay under 3.8 kohm from 0.6 to 0.9 V at vbias_test and under 3.5 kohm from 0.95 to 1.4 V at the IF nodes.
