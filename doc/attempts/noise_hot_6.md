# noise_hot, attempt 6: the power margin spent on the unit

## Change

On the design of attempt 5, every device of the transconductor unit was drawn 2 % wider at the same length: signal inverters nmos 1.195/5 um and pmos 0.595/5 um, common-mode diodes 0.66/5 and 0.325/5 um, cross pair 0.67/5 and 0.325/5 um.
The current density, and so the trip point and the linearity, stay as they were, while gm and current rise by 2 % and the unit's noise power falls by 2 %.
In the drawn gm tile the tile grows by 0.11 um instead of closing the gap between its halves.

## Runs

`signoff sim` in a copy of the project (commit e01b3a4 with the changes of attempts 4 to 6, the core redrawn and extracted): the same benches as attempt 5.

| Figure | Attempt 5 | Attempt 6 | Limit |
|---|---|---|---|
| noise at slow_cold, 85 C, 3.135 V | 80.5 uVrms | 79.7 uVrms | 80 max |
| IM3 at slow_cold | -35.8 dBc | -35.7 dBc | -35 max |
| power at tt | 7.29 mW | 7.41 mW | 7.5 max |
| common-mode settling at fast_hot, slowest section | 28.2 ns | 29.4 ns | 500 max |
| common-mode overshoot at fast_hot | 2.9 % | 3.1 % | 20 max |
| gain over the nine tuning points | 9.58 to 10.71 dB | 9.57 to 10.70 dB | 8.5 to 11.5 |
| passband ripple, worst | 2.35 dB | 2.50 dB | goal 1 dB |

## Result

Kept as the design: every row of the specification is met in these runs, noise_hot included.
The margins are small (0.3 uVrms of noise, 0.7 dB of IM3, 0.09 mW of power), because noise, IM3 and power trade through the same unit and the same gain distribution.
The design was then moved onto the symmetric drawing of the core, and the figures of that design are the ones of the sign-off run in the README.
