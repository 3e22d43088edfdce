# Finger order taken from a device outside the row

The first measurement of the bias's pfet mirror stopped with a Python error instead of a figure.
`python3 benches/finger_order.py --cell culvert_bias build/layout/culvert_bias.gds build/signoff/bias/netlists/culvert_bias.spice` raised ValueError in `measure_row`.
The start-up injector MSU has its drain and source on vdd and nb1, the nets of MP1, so it was named an MP1 finger, and as the first such finger found it set the size that the row's fingers are matched against.
The row then held MSU alone, and the real MP1 fingers were not in it.

The row is now the commonest finger size among the fingers on the planned nets, and fingers of any other size are left out of it.
A lone start-up device of another size on the mirror's nets is part of the synthetic bias layout in `tests/test_finger_order.py`, so the case stays covered.
