# im3_cold, attempt 2: the lower of two codes that reach the centre

## Change

The tuning search keeps the lowest bank code whose range still holds 2.5 MHz.
Above code 0 a code's fine range (at least 1.33) is wider than the step to the next code (1.29 down to 1.11), so at most points two codes reach the centre.
The lower code needs more capacitance per unit, so it holds vctrl lower, with the varactor wells nearer the gates' level, where C(V) is flatter.
That reason was later found wrong: the lower vctrl lies near the steepest part of C(V) (design notes, IM3 at cold).
The search brackets as before, then probes the next lower code at 0.3 V and moves down while that code's lowest frequency is still at or below the target; it costs one or two AC runs more.
The circuits are unchanged.

## Expected, written before the runs

Diagnostic runs of the im3 bench with the code held (`signoff sim` in a copy of the project, 2026-12-24) read -36.17 dBc at tt, -40 C, 3.465 V at code 3 and vctrl 1.48 V, against -34.40 dBc at code 4 and 2.05 V, where the present search stops.
Points that already tune at code 0 (ss and tt at 85 C and 3.135 V) cannot move, so noise_hot stays where it is.

| Figure | Before | Expected |
|---|---|---|
| IM3 at tt, -40 C, 3.465 V | -34.40 dBc | -36.2 dBc |
| IM3 at ss, -40 C, 3.465 V | -34.56 dBc | -36 dBc |
| IM3 at ff, -40 C, 3.465 V | -34.64 dBc | -36 dBc |
| IM3 at slow_cold | -35.1 dBc | -36 dBc |
| noise at ss, 85 C, 3.135 V | 79.6 uVrms | 79.6 uVrms |
| power at tt | 7.41 mW | 7.41 mW (the power bench holds code 3) |
| gain over the corners and temperatures | 9.61 to 10.70 dB | within 0.2 dB of that |

## Runs

`signoff sim` in a copy of the project with the change above, 2026-12-24, one run a point; image rejection with 8 fixed-seed samples.

| Figure | Before | Attempt 2 |
|---|---|---|
| IM3 at tt, -40 C, 3.465 V | -34.40 dBc (code 4, 2.05 V) | -36.17 dBc (code 3, 1.48 V) |
| IM3 at ss, -40 C, 3.465 V | -34.56 dBc (code 3, 2.19 V) | -36.91 dBc (code 2, 1.35 V) |
| IM3 at ff, -40 C, 3.465 V | -34.64 dBc (code 5, 1.95 V) | -36.20 dBc (code 3, 0.86 V) |
| IM3 at tt, -40 C, 3.135 V | -34.42 dBc (code 2, 1.41 V) | -34.42 dBc (code 2, 1.41 V) |
| IM3 at ff, -40 C, 3.135 V | -33.51 dBc (code 3, 1.49 V) | -34.52 dBc (code 2, 0.74 V) |
| IM3 at tt, slow_cold, fast_hot | | -38.30, -35.10, -41.79 dBc |
| noise at ss, tt, ff, 85 C, 3.135 V | 79.6 uVrms at ss | 79.65, 74.83, 70.12 uVrms |
| power at tt | 7.41 mW | 7.414 mW |
| gain at -40, 27 and 85 C, every corner | 9.61 to 10.70 dB | 9.61 to 10.71 dB |
| passband ripple at the same nine points | up to 0.92 dB | up to 1.21 dB (tt, 85 C, code 0 at 0.32 V) |
| common-mode settling, overshoot | 32.3 ns, 2.7 % | 34.1 ns, 2.9 % |
| image rejection, worst of 8 samples at tt, slow_cold and fast_hot | 32.1 dB at slow_cold | 32.82, 32.10 and 33.39 dB |

The "before" figures at -40 C come from the range record's runs on the design of record (`make range`, 2026-12-24) and the reviewer's runs of 2026-12-23.

## Result

Kept.
IM3 at -40 C and 3.465 V is met at every process, more than 1 dB inside the limit, and no other row moved by more than a few tenths.
At -40 C and 3.135 V the tt and ff dice still miss (-34.42 and -34.52 dBc): there the lower code is already in use at tt, and the units' smaller overdrive at the low supply makes the products.
The ripple rises at the hot points that now tune at code 0 with vctrl near its bottom end.
