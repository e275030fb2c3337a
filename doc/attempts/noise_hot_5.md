# noise_hot, attempt 5: damping on the second nodes, preamp gain of nine

## Change

On the design of attempt 4, the preamp lost its tenth input unit, so its gain is nine over one load unit.
Every swing inside the biquads falls by 0.9 dB, which buys IM3 back at twice that, and the gain moves from near 11 dB to near 10 dB, where the specification centres it.
The biquads' noise is referred through a gain 0.9 dB lower, and the preamp's own noise rises from 11/100 to 10/81 of a unit's.

## Runs

`signoff sim` in a copy of the project (commit e01b3a4 with this change, the core redrawn and extracted): the noise bench at slow_cold 85 C 3.135 V, the im3 bench at slow_cold, the power bench at tt, the cm_step bench at fast_hot, and the response bench at every corner at -40, 27 and 85 C without mismatch.

| Figure | Before (corrected extraction) | Attempt 4 | Attempt 5 | Limit |
|---|---|---|---|---|
| noise at slow_cold, 85 C, 3.135 V | 91.9 uVrms | 74.3 uVrms | 80.5 uVrms | 80 max |
| IM3 at slow_cold | -42.7 dBc | -34.2 dBc | -35.8 dBc | -35 max |
| power at tt | 7.40 mW | 7.40 mW | 7.29 mW | 7.5 max |
| common-mode settling at fast_hot, slowest section | 32.8 ns | 28.2 ns | 28.2 ns | 500 max |
| common-mode overshoot at fast_hot | 2.4 % | 2.9 % | 2.9 % | 20 max |
| gain over the nine tuning points | 10.42 to 11.58 dB | 10.28 to 11.55 dB | 9.58 to 10.71 dB | 8.5 to 11.5 |
| passband ripple, worst | 1.84 dB | 2.54 dB | 2.35 dB | goal 1 dB |

The before column comes from the same benches on commit e01b3a4 in another copy.

## Result

Every row but noise_hot is met, and gain_temps is met with the gain centred at 10.1 dB.
noise_hot misses by 0.5 uVrms, and 0.21 mW of the power row is left, so the next attempt spends it on the unit.
