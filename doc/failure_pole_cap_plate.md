# Failure: floating plate in the preamp's pole capacitor

## What was seen

With the first pole_cap cell (a MIM to ground behind a series switch, its plate held at cmref by a second switch), the im3, response and cm_step benches stopped at -40 C on "singular matrix: check node xfilter.xpi.xc1p_2.plate" in the first operating point of the tuning search (IM3 attempt 1, 2026-12-24).

## Cause

Between two switches and a MIM the plate has no DC path but the switches' junctions, and the kit's MOS model adds no minimum conductance there.
At -40 C the junction leakage is smallest, so the first Newton step, with every gate still low, finds the plate floating; gmin stepping then converges, but the benches stop on the warning.

## Fix

A first fix gave the plate the kit's junction diode (dantenna) to the substrate.
Its models carry a 700 ns transit time and up to 1.7 MOhm of series resistance, and whenever a switch edge pulled the plate below ground the transient's time step collapsed: the startup bench at ss, 85 C and 3.135 V stopped at 325 ns of the supply ramp, and in the first CI run of the change the function bench at tt and fast_hot and the offset bench in five of eight samples at tt stopped the same way ("Timestep too small" at 261 ns), while the same decks without the diode ran in two to four minutes (2026-12-24).
The cell now carries the smallest kit varactor (sg13_hv_svaricap, 3.74 x 0.3 um, one finger) with both gates on the plate and its well on cmref, the same device that keeps the bank's idle plates defined in cap_switch.
Its model gives the plate a DC path: the cold operating point that failed with no extra device ran without the warning, and the function deck that stalled with the diode ran through.
It adds about 3 fF to the switched step and nothing to the output while the switch is off.

That fix held in single runs (function at three corners, offset in eight samples, startup at ss, 85 C, 3.135 V), but the next sign-off run stalled the same way in cm_step at tt and fast_hot and in startup at fast_hot (2026-12-24).
The switched plate, a node that only switches and a MIM reach, makes the transients fragile whatever device gives it a DC path, so the pole capacitors were withdrawn from the design (IM3 attempt 3).
A later design that switches capacitance onto a signal node should switch a whole differential capacitor between two held plates, as cap_switch does, and be run through every transient bench at every corner before it is kept.
