# Failure: every signal port of the drawn core shorted

## What was seen

The first LVS of the drawn first biquad reported the ports inip, inin, inqp, inqn, outip and the rest shorted together, and the bank groups shorted to the select lines.
DRC was clean.

## Cause

Two tile rows share each channel, one on each side.
Their Metal3 straps dropped into the channel at the same lanes: both gm rows sit on the same 11.35 um grid with the same four lanes per tile, and the switch straps (17.72 um grid) met the capacitor straps (26 um grid) wherever the lanes happened to coincide.
Two straps that overlap in the channel join the tracks that they land on.

## Fix

The gm row above the signal channel takes the even lanes and the row below it the odd lanes.
The switch straps take the first free lanes of their tile, clear of every capacitor strap of the same channel, and the script stops if a tile has fewer free lanes than straps.
LVS then matched 1240 devices and 18 ports.
