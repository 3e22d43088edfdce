# Model bench: the pair's two-tone levels lost their saved vectors

The model bench runs the switching pair with two tones of current into x at three levels in one ngspice deck, changing the level with `alterparam` and `reset` between the transients.
The first version gave one `save` line before the loop, and the second level's `wrdata` failed with "no such vector" for the bias device's current, so the bench stopped with no IIP3.

Cause: `reset` rebuilds the circuit and drops the device vectors that an earlier `save` asked for, while node voltages are still written.

Fix: benches/model.py writes the `save` line after each `reset`, before each `tran`.
The run on commit 389af68 read all three levels at tt, ss_cold and ff_hot.
