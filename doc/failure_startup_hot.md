# Failure: start-up too slow at 85 C and 3.135 V

## What was seen

The project row startup_hot read 10.09 us at tt, 85 C and 3.135 V against 10 us, while the startup row itself read at most 7.2 us at the three corners (signoff run with the extracted first biquad).

## Cause

At 85 C the filter tunes at code 0, so the idle groups of all eight banks, 56 capacitor units, hang on cmref through their hold switches.
One diode-connected unit drove cmref, and its current is lowest at 85 C and 3.135 V, so charging those plates to the trip point set the start-up time.

## Fix

cmref is now driven by two reference units, for 0.05 mW more at tt.
The startup bench read 6.81 us at tt, 85 C and 3.135 V (`signoff sim signoff/complex_filter.toml startup --corner tt --at temp=85 --at vdd=3.135`).
