# Failure: tuning benches stopped at the fast cold point

## What was seen

The response bench stopped at fast_hot, -40 C, because the first AC run of the tuning search found no upper -3 dB edge.
Later the tuning_range bench stopped at the same point for code 0 at vctrl = 3.0 V.

## Cause

At the fast process and -40 C the unit's gm is 1.5 times typical, so the centre at the start code lies near 3.8 MHz and at code 0 near 8.9 MHz.
The sweeps ended at 5.2 MHz and 9 MHz, below the upper edges.

## Fix

The tuning search sweeps 0.2 to 8.2 MHz and the tuning_range bench 0.2 to 14 MHz.
Both benches now give figures at all nine points of the tuning row.
