# noise_hot, attempt 3: mild n skew on attempt 2

## Change

On the design of attempt 2, the signal inverters became nmos 2.13/5 um and pmos 0.47/5 um (trip point 1.03 V at tt), with the common-mode inverters at 0.55 and their pmos 0.3/5.8 um.
gm rose from 8.8 to 10.6 uS at 15.7 uA (gm_unit bench, tt), and the capacitor unit was scaled to about 0.89 pF.

## Runs

`signoff sim` of the noise bench at slow_cold 85 C, the im3 bench at slow_cold and the power bench at tt, on a copy of the project with this unit.

| Figure | Attempt 2 | Attempt 3 |
|---|---|---|
| noise at slow_cold, 85 C | 92.6 uVrms | 85.2 uVrms |
| IM3 at slow_cold | -41.0 dBc | -33.9 dBc |
| power at tt | 7.26 mW | 7.20 mW |

## Result

Rejected. Noise still misses 80 uVrms, and IM3 already misses -35 dBc.
At slow_cold 85 C the unit's gm is 0.70 of typical and its noise density 1.32 times typical, so the filter needs about 1.4 times the noise-power product that meets 80 uVrms at tt.
Across the three attempts, every step that lowers noise at this power raises IM3 by more than the specification allows, so the row is out of reach with this unit at 7.5 mW.
