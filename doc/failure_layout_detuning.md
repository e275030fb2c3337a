# Failure: the filter detuned when the first biquad was extracted

## What was seen

With the extracted first biquad and the schematic second biquad, the response bench at tt tuned at code 0, the band shrank to 1.45 to 3.54 MHz, the passband ripple rose to 5.6 dB and the image rejection fell to 32.7 dB without mismatch.

## Cause

The drawn core carries far more capacitance on its integrator nodes than the old estimates: about 345 fF between p and n and 450 to 480 fF to ground on each first node, against 71 fF.
Most of it is inside the capacitor tile (about 60 fF between the plates and 45 fF from each plate to ground a unit) and on the tracks.
The second biquad still carried the old estimates, so the two sections no longer met at one centre and no tuning could align them.

## Fix

The second biquad's wire loads are now the extracted values of the drawn first biquad, node by node, with the bank group nets made ports of cap_bank so that bank_wiring can load them as the extraction does.
Both sections then tune together, and the response bench at tt reads code 1, 1.02 to 3.97 MHz and 50.3 dB of rejection without mismatch.
