# noise_hot, attempt 1: n-skewed unit

## Change

The signal inverters became nmos 3.2/5 um and pmos 0.4/5 um, with the common-mode inverters at 0.575 of them and their pmos lengthened to 8 um, so that the trip point fell from 1.19 V to 0.93 V at tt.
The unit current stayed at 14.7 uA, and gm rose from 7.6 to 11.6 uS (gm_unit bench, tt).
The capacitor unit was scaled with gm to 0.86 pF, so that tt still tunes at code 2.
The rest of the filter was the first cut (common-mode ratio 0.65, biquad gains 1 and 2/5).

## Runs

`signoff sim` of the response, noise and im3 benches at tt, and of the noise bench at tt 85 C, on a copy of the project with this unit.

| Figure | First cut | Attempt 1 |
|---|---|---|
| noise at tt | 67.8 uVrms | 53.2 uVrms |
| noise at tt, 85 C | 84.3 uVrms | 67.0 uVrms |
| IM3 at tt | -37.3 dBc | -26.4 dBc |
| gain at tt | 10.1 dB | 9.6 dB |

## Result

Rejected. The nmos near moderate inversion cuts noise by a fifth at the same power, but costs about 11 dB of IM3, which then misses the specification's -35 dBc by 8.6 dB.
