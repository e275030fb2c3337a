# Failure: IM3 missed at -40 C

## What was seen

The im3 bench at -40 C and 3.465 V read -34.40, -34.56 and -34.64 dBc at tt, ss and ff against the -35 dBc row, and the range record added -34.42 and -33.51 dBc at tt and ff at -40 C and 3.135 V (`signoff sim` and `make range`, 2026-12-23 and 2026-12-24).
The locked corners pass, because none of them pairs -40 C with a high supply, and the slow_cold corner is the one cold point whose die tunes at code 1.

## Cause

The tuning search took the code that put vctrl near the middle of its range, 1.9 to 2.2 V at the cold high-supply points.
There the varactor wells sit about 0.8 V above the gates, on the steep side of C(V), and the products rise by about 2 dB.
At 3.135 V the units' smaller overdrive adds about 1.7 dB in the first biquad, whose first node carries the largest swing of the filter.

## Fix

The tuning search now takes the lowest code that reaches 2.5 MHz, which holds vctrl lower (doc/attempts/im3_cold_2.md).
The project row im3_cold holds -40 C and 3.465 V in CI and is met.
At -40 C and 3.135 V the tt and ff dice still read -34.42 and -34.52 dBc; the row im3_cold_low runs there and stays listed in signoff/pending, after a third attempt that met it was withdrawn for stalling transients (doc/attempts/im3_cold_3.md).
