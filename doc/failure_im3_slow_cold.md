# Failure: IM3 missed at slow_cold

## What was seen

The first cut gave IM3 of -34.7 dBc at slow_cold against -35 dBc (im3 bench), while tt gave -37.3 and fast_hot -40.5 dBc.

## Cause

A run of the im3 bench with the section outputs saved gave -54 dBc at the preamp output and -39.8 dBc at the biquad1 output.
The preamp's gain of 9 puts about 120 mV per tone on biquad1's output and on biquad2's input array, and those arrays set IM3.
At slow_cold the unit's inverters run at the lowest overdrive, so they are least linear there.

## Fix

Biquad1's gain went from 1 to 2/3 and biquad2's from 2/5 to 3/5, which keeps the total gain and lowers the inner swing by a third.
The common-mode ratio went from 0.65 to 0.55 and the unit current up by 7 %, to hold the noise.
The sign-off run then gave -41.0 dBc at slow_cold.
