# Failure: extraction stopped, then the layout fault could not be judged

## What was seen

The first run of layout/extract stopped on a Magic capacitor on a net named m2_76810_24863#, which the kit's deck does not have.
Later, the planted layout fault stopped signoff's faults check with "the fault's build failed, which is no catch".

## Cause

The dummy gm tiles left their four signal bars floating.
Magic gives floating metal a net of its own, while the kit's deck drops it, so the two extractions could not be joined by name.
The generator also compared its netlist with the schematic in the kit's deck and stopped on a mismatch, so a patched layout never reached signoff's own LVS.

## Fix

The dummy gm tile ties its signal bars to vss at both ends.
The generator no longer compares netlists: signoff's lvs judges the drawing, and its pex check judges the generated netlist against the schematic.
The layout fault is now caught by lvs.
