# Failure: I and Q read 5 fF apart on a symmetric drawing

## What was seen

After the symmetric redraw and the 2 % wider unit, `make layout` printed 5.0 fF more wiring on v1 of the I path than on v1 of the Q path (p side), against the budget of 4 fF.
The drawing gives v1ip and v1qp the same area and perimeter on every metal layer and the same runs beside vss.

## Cause

Magic worked through the core in steps of 7 um (the kit's magicrc), counted from the corner of the core's bounding box, and only approximates the coupling that crosses a step edge.
The I and Q tracks lie at different places against that grid, so each picked up a different error of a few fF.
A flat extraction of the same GDS gave 811.62 and 811.66 fF, and one floating metal square below the core, which joins no net, moved the printed difference from 4.9 to 0.2 fF.

## Fix

layout/extract.tcl sets `extract stepsize 1000`, so the whole core is one step.
The hierarchical run then gives the flat figures in the same time, and every I to Q and p to n pair reads 2.2 fF or less.
Every node gained 5 to 10 fF, and the estimates of the second biquad and its banks were taken again from this extraction.
