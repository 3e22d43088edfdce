# Start-up bench passed a loop left dead

The startup bench timed each supply ramp against the ramped mixer's own final current, and held only the full-supply mixer against nominal.
A start-up that leaves the loop dead at a steady 0.3 nA then settles at once and reads about 0 us, so the row passed.
The first bench caught a dead loop only because its current crept during the run.

The bench now holds the final current of all three mixers (1 us ramp, 100 us ramp, full supply) within 30 % of nominal and prints no settling time otherwise, so the row fails.
With MSU left out of culvert_bias (the planted fault `startup_injection_removed`), the ramped mixers end at 15 pA to 0.2 nA at every corner and the row reads no value.
The ss_cold run of that fault shows the old hazard: its 1 us ramp reached its dead final current 0.1 us after the supply, which the old bench took as settled.

The crossing run at ff with high passives (commit bdd6371) printed a settling time of -0.026 us for the 100 us ramp, whose current was within 2 % of its final value before the supply reached 90 %.
A lone maximum met only by a negative figure fails, so a time before the 90 % point now counts as 0 us.
