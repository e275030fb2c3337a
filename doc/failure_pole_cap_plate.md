# Failure: floating plate in the preamp's pole capacitor

## What was seen

With the first pole_cap cell (a MIM to ground behind a series switch, its plate held at cmref by a second switch), the im3, response and cm_step benches stopped at -40 C on "singular matrix: check node xfilter.xpi.xc1p_2.plate" in the first operating point of the tuning search (IM3 attempt 1, 2026-12-24).

## Cause

Between two switches and a MIM the plate has no DC path but the switches' junctions, and the kit's MOS model adds no minimum conductance there.
At -40 C the junction leakage is smallest, so the first Newton step, with every gate still low, finds the plate floating; gmin stepping then converges, but the benches stop on the warning.

## Fix

The cell carries the kit's junction diode (dantenna) from the substrate to its plate, which is the n+ junction that a drawn plate switch has anyway.
It reverse-biases at the trip point and adds a few fF to the switched step.
The first diode, 0.78 x 0.78 um, stalled the startup bench's transient at ss, 85 C and 3.135 V: its time step collapsed at 325 ns of the supply ramp, and the run reached signoff's 30-minute limit (IM3 attempt 3, 2026-12-24).
The same deck ran in about 2 minutes with the diode 2 x 2 um, with no diode, or with the plate held at vss instead of cmref, so the cell takes the 2 x 2 um diode and keeps the hold at the trip point.
