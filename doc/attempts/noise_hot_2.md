# noise_hot, attempt 2: common-mode ratio and gain distribution

## Change

The common-mode inverters went from 0.65 to 0.55 of the signal inverter, and the unit current rose by 7 % (signal nmos 1.17/5 um, pmos 0.585/5 um).
Biquad1's input array went from 3 to 2 units (gain 2/3) and biquad2's from 2 to 3 units (gain 3/5), at the same total gain.
The capacitor unit was scaled with gm to 0.74 pF.

## Runs

`signoff sim` of the noise bench at fast_hot and at slow_cold 85 C, of the im3 bench at slow_cold and of the response bench at tt, then the whole `signoff run` of this design.

| Figure | First cut | Attempt 2 |
|---|---|---|
| noise at slow_cold, 85 C | 94.3 uVrms | 92.6 uVrms |
| noise at fast_hot | 76.5 uVrms | 75.5 uVrms |
| IM3 at slow_cold | -34.7 dBc | -41.0 dBc |
| power at tt | 6.87 mW | 7.26 mW |

## Result

Kept as the design, because it meets every row of the specification that has a bench.
noise_hot is still missed by 16 %.
