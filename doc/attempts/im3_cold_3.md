# im3_cold, attempt 3: the preamp's pole on the upper bank bits

## Change

On the design of attempt 2, each preamp output gets switched MIM capacitors to ground on bank bits 1 and 2: two pole_cap cells of 120 fF per side on bit 1 and four on bit 2.
The cell is the one of attempt 1 with a larger MIM and the kit's junction diode on its plate, which gives the plate a DC path in the operating point (replaced later by a small varactor, see Runs).
Under the tuning rule of attempt 2 the fast and cold dice tune at code 2 and above, and the typical and hot dice at code 0 and 1, so the preamp's gain falls at cold alone.
A run of the im3 bench with inner nodes saved (tt, -40 C, 3.135 V, design of attempt 2, 2026-12-24) read -54 dBc at the preamp output, -39.6 dBc at the first biquad's first node and -38.3 dBc at its output, against -34.4 dBc at the filter output: the first biquad makes the products, and the second biquad's band-edge gain lifts the 3.4 MHz product by about 4 dB.
The swing in the first biquad is therefore the lever, and at cold the noise row has more than 30 uVrms of room.

## Expected, written before the runs

Attempt 1 read about 0.2 dB less IM3 per 0.25 dB of preamp gain at ff, -40 C, 3.465 V.
Steps of 240 fF per side at code 2 should lower the preamp's gain at 2.5 MHz by about 0.75 dB there.

| Figure | Attempt 2 | Expected |
|---|---|---|
| IM3 at tt, -40 C, 3.135 V (code 2) | -34.42 dBc | -35.1 dBc |
| IM3 at ff, -40 C, 3.135 V (code 2) | -34.52 dBc | -35.2 dBc |
| IM3 at slow_cold (code 1) | -35.1 dBc | -35.1 dBc |
| IM3 at tt, -40 C, 3.465 V (code 3) | -36.17 dBc | -36.8 dBc |
| noise at ss, 85 C, 3.135 V (code 0) | 79.65 uVrms | 79.7 uVrms |
| power at tt | 7.41 mW | 7.41 mW |
| gain at tt, -40 C (code 2) | 10.61 dB | 9.9 dB |

## Runs

`signoff sim` in a copy of the project with the change above, 2026-12-24, one run a point; image rejection with 8 fixed-seed samples.

| Figure | Attempt 2 | Attempt 3 |
|---|---|---|
| IM3 at tt, -40 C, 3.135 V | -34.42 dBc | -35.36 dBc (code 2, 1.45 V) |
| IM3 at ff, -40 C, 3.135 V | -34.52 dBc | -35.60 dBc (code 2, 0.82 V) |
| IM3 at tt, ss, ff, -40 C, 3.465 V | -36.17, -36.91, -36.20 dBc | -36.80, -38.23, -37.05 dBc |
| IM3 at tt, slow_cold, fast_hot | -38.30, -35.10, -41.79 dBc | -38.31, -35.10, -41.79 dBc |
| noise at ss, tt, ff, 85 C, 3.135 V | 79.65, 74.83, 70.12 uVrms | 79.71, 74.87, 70.14 uVrms |
| power at tt | 7.414 mW | 7.414 mW |
| preamp at tt, -40 C, 3.135 V: gain at 2.5 MHz, corner | | 17.57 dB, 4.00 MHz |
| gain at -40, 27 and 85 C, every corner | 9.61 to 10.71 dB | 9.61 to 10.42 dB |
| passband ripple at the same nine points | up to 1.21 dB | up to 1.22 dB (tt, 85 C); 1.17 dB at tt, -40 C, code 2 |
| common-mode settling, overshoot | 34.1 ns, 2.9 % | 34.6 ns, 2.8 % |
| image rejection, worst of 8 samples at tt, slow_cold, fast_hot | 32.82, 32.10, 33.39 dB | 33.67, 33.38, 33.96 dB |
| start-up at tt and ff, 85 C, 3.135 V | | 7.29, 4.88 us |

The mismatch samples draw the new devices too, so the samples are not the same dice as in attempt 2, and the rejection figures differ by the draw as well as by the change.
At ss, 85 C and 3.135 V the startup bench's transient stalled at 325 ns and reached the 30-minute limit; the first sign-off run then stopped the same way in the function and offset benches, so the cell's plate diode was replaced by the smallest kit varactor (doc/failure_pole_cap_plate.md). The IM3, noise and gain figures above were run with the diode, which adds a few fF to a 240 fF step; the figures of the cell as it stands are those of the sign-off run.

## Result

Withdrawn.
In these runs IM3 was met at every cold point, noise at 85 C and 3.135 V moved by 0.06 uVrms and power not at all, and the gain over the nine tuning points spanned 9.61 to 10.42 dB.
With a small varactor in place of the plate diode, the next sign-off run stalled in the cm_step bench at tt and fast_hot and in the startup bench at fast_hot (more than 12 minutes of CPU on a transient that takes about 2), so the cell is not robust in simulation and was taken out (doc/failure_pole_cap_plate.md).
The design of record is that of attempt 2, and IM3 at -40 C and 3.135 V stays unmet at -34.42 dBc.
