# Failure: the I and Q pairs of one node saw different shields

## What was seen

After the capacitor straps were given vss shield straps in the lane order vss, p, n, vss, `make layout` printed the first node's I pair with 4.2 fF less wiring than its Q pair.
The first pair of every bank channel, the one next to the control tracks, stood out in each extraction.

## Cause

A shield strap was drawn only between its outermost vias, and its vias land on vss tracks.
The node pairs lie between two vss tracks, so the shields of the fixed units stopped on the vss track between the two pairs of the node.
They crossed the second pair and not the first, 36 crossings less on each net of the first pair.

## Fix

A shield strap now runs the whole length of the pairs beside it, from the deepest track that they span to the far bar of their tile, whatever its vias.
That added about 20 fF to each first node and took it to 560 fF, over the 550 fF budget, so the fixed units moved to the capacitor row next to the channel and the bank groups of bits 2 and 0 to the far row.
`make layout` of the finished drawing prints 500 to 546 fF on every integrator node and at most 3.9 fF of I to Q difference.
