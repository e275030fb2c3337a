# Failure: image rejection lost on the extracted core

## What was seen

The response bench at tt on the extracted first biquad read 43.9 dB of image rejection without mismatch, against 51.1 dB on the schematic.
The first version of the channels had each net's tracks side by side in the order ip, in, qp, qn.

## Cause

The in track of each I pair ran next to the qp track of the Q pair for the whole width of the core, in two channels.
The extraction gave 94 fF from v1in to v1qp against 22 fF from v1in to v1qn, so the I path coupled to the Q path through a capacitor that is not antisymmetric, as a crossing transconductor is.
Such a coupling mixes the signal and the image.
After shields were put between the pairs, 43.9 dB became 44 dB only, because the outer pair of the signal channel (inip, inin) had one neighbour less than the others.
inip then carried 74 fF and inqp 95 fF, and that difference sits on the preamp output, whose pole near 4 MHz turns a small capacitance difference into an I to Q phase error at 2.5 MHz.

## Fix

Every pair of tracks has a vss shield track on each side, the outer pairs of every channel too.
The differential I to Q coupling of every net pair is now under 5 fF, the I and Q totals of each net differ by at most 7 fF, and the response bench at tt reads 50.3 dB without mismatch.
