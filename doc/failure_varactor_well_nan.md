# Failure: every node NaN above 50 C

## What was seen

The tuned response bench stopped at tt 85 C, slow_cold 85 C and fast_hot with NaN in every AC result, although the operating point had converged.
Between 40 and 60 C the whole filter went from normal results to NaN at every node.
The capacitor unit bench at 85 C still gave normal figures.

## Cause

The kit's sg13_hv_svaricap contains a well-to-substrate diode, dsubw, with vj = 0.1 V.
ngspice's default diode temperature equations (tlevc = 0) lower vj with temperature, and it becomes negative above about 50 C.
The depletion capacitance (1 - vd/vj)^-m is then undefined at any reverse bias of the well, so every varactor stamps NaN into the matrix.
In the capacitor unit bench the wells sit on an ideal source, which keeps the NaN out of every other node.
In the filter, vctrl comes through 10 kOhm, so the NaN reaches every node.

The model also gives cta, which ngspice reads only with tlevc = 1, so it was evidently written for that temperature model.
The bottom capacitance of the diode is about 1e-25 F, and the sidewall part (about 47 fF per varactor) loads only the vctrl net.

## Fix

benches/lib/filter.tcl walks the netlist, finds every sg13_hv_svaricap, and sets tlevc = 1 on its dsubw model with altermod before the first analysis.
vj then keeps its nominal 0.1 V and the capacitance follows cta.
No other model parameter is changed, and the kit's files are not touched.
The capacitor unit bench at 85 C gives the same unit capacitance with and without the change (0.637 pF at tt).
