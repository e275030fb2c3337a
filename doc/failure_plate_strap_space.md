# Failure: DRC on the stacked MIM pair

## What was seen

The first DRC of the capacitor tile with the MIM halves stacked reported 96 violations of M5.f (0.6 um of space between Metal5 lines when one is wider than 5 um and they run side by side for more than 10 um).
LVS matched.

## Cause

The bottom plate of each MIM is reached by a Metal5 strap beside the other MIM.
The strap ran 0.535 um from the other MIM's Metal5 plate, which is 12.3 um wide, over the plate's whole height.
The 0.21 um of the plain Metal5 space rule had been taken as the limit.

## Fix

The two bottom plate straps sit 7.6 um from the tile centre instead of 7.5 um, which leaves 0.635 um to the other plate, and DRC is clean.
