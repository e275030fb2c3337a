# Design notes

These notes give the reasons for the filter's synthesis sets, gain distribution and unit sizes.
Figures name the bench and corner that made them. The benches are in signoff/complex_filter.toml, and a figure from `signoff sim` is a single run outside the sign-off run.

## Synthesis

Each biquad is a two-integrator loop per path with crossing arrays between I and Q.
Every capacitor follows from its crossing count, C = nx gu / wIF, so the pole positions are ratios of unit counts.

| Section | nx1 | nx2 | n1 | n2 | n3 x n4 | Gain at the centre | Units per path |
|---|---|---|---|---|---|---|---|
| preamp | | | 9 | | load 1 | 9 | 10 |
| biquad1 (0.9471 MHz, Q 0.6188) | 8 | 8 | 2 | 5 | 3 x 3 | 2/3 | 29 |
| biquad2 (1.3839 MHz, Q 2.1829) | 8 | 8 | 3 | 2 | 4 x 5 | 3/5 | 30 |

With the trip-point reference unit, the filter has 139 units.
The balanced sets (nx1 = nx2 = 8) were chosen because they put the fewest noise units per signal unit at each node among the small integer sets.
The pole errors of these sets are -1.0 % in w0 and +2.1 % in w0/Q for biquad1, and +1.0 % and -1.4 % for biquad2.
The complex response at tt gives 50.9 dB of image rejection without mismatch (response bench, tt), close to the prototype's 50.8 dB.

## Gain distribution

Noise asks for the gain as early as possible, and IM3 asks for small swings inside the biquads.
The preamp carries a gain of 9 (nine input units over one diode-connected unit), so the biquads' noise is divided by 81 in power.
The first cut had biquad1 at 0 dB and biquad2 at 2/5. Its biquad1 output and biquad2 input then carried about 120 mV per tone, and IM3 was -34.7 dBc at slow_cold (im3 bench).
Moving gain from biquad1 (2/3) to biquad2 (3/5) lowers the swing at the biquad1 output and the biquad2 input by a third at the same total gain.

A run of the im3 bench with extra section outputs saved (slow_cold, first cut) gave IM3 of -54 dBc at the preamp output and -39.8 dBc at the biquad1 output, so the biquad input and feedback arrays set IM3, not the preamp.

## Transconductor unit

The unit is a Nauta cell of sg13_hv devices, 5 um long, with the nmos twice as wide as the pmos (trip point 1.19 V at tt).
The common-mode inverters are 0.55 of the signal inverter.
Every node is loaded by the common-mode conductance of every unit that drives it, and about 16 of the 18 units at biquad1's first node take their inputs from inner nodes.
The common-mode loop gain around a biquad is therefore close to 1 / 2k, which reaches one near k = 0.5.
At k = 0.65 the cm_step bench showed 30 ns settling and 3 % overshoot, so k was lowered to 0.55, which saves 9 % of the unit current and lowers its noise factor 1 + 2k.

Stronger n skew was tried and rejected (see the noise attempts below).
The gm_unit bench gives the figures of the unit at all nine points of the tuning row (doc/gm_unit_notes.md).

## Noise budget

A unit's input-referred noise density is S_u (gm_unit bench, noise_nv squared).
At the centre frequency, noise current at an integrator's first node is referred to the section's input by its input units, and noise at the second node by the loop, so each section's input-referred noise in units of S_u is the following:

| Node | Units at the node | Referred factor | Contribution to the filter input (S_u) |
|---|---|---|---|
| preamp output | 9 input + 1 load | 10 / 9^2 | 0.123 |
| biquad1 first node | 2 + 5 + 3 + 8 = 18 | 18 / 2^2, divided by 9^2 | 0.056 |
| biquad1 second node | 3 + 8 = 11 | 11 (5 / (3 x 2))^2, divided by 9^2 | 0.094 |
| biquad2 first node | 3 + 2 + 5 + 8 = 18 | 18 / 3^2, divided by 6^2 | 0.056 |
| biquad2 second node | 4 + 8 = 12 | 12 (2 / (4 x 3))^2, divided by 6^2 | 0.009 |
| total | | | 0.338 |

With S_u from the unit bench (60.6 nV/rtHz at tt), the budget gives 35 nV/rtHz per input path and 54 uVrms over 1.3 to 3.7 MHz.
The noise bench reads about 1.25 times more, because the second nodes' transfer grows away from the centre and the band edges carry more noise than the centre.
The budget is therefore used to rank choices, and the noise bench judges them.

## Noise at 85 C, attempts

The project row noise_hot holds the noise bench to 80 uVrms at 85 C at every corner.
The slow corner at 85 C is the worst case, since the unit's gm there is 0.70 of typical.

| Attempt | Change | noise at slow_cold, 85 C | Other rows | Result |
|---|---|---|---|---|
| first cut | k = 0.65, biquad gains 1 and 2/5 | 94.3 uVrms | IM3 -34.7 dBc at slow_cold | noise_hot and im3 missed |
| 1 | n-skewed unit (nmos 3.2/5, pmos 0.4/5, trip 0.93 V), same power | 67.0 uVrms at tt 85 C | IM3 -26.4 dBc at tt | rejected: the moderate-inversion nmos costs about 11 dB of IM3 |
| 2 | k = 0.55, 7 % more unit current, biquad gains 2/3 and 3/5 | 92.6 uVrms | IM3 -41.0 dBc at slow_cold, noise 75.5 uVrms at fast_hot | kept; noise_hot still missed |
| 3 | attempt 2 with a mild n skew (nmos 2.13/5, pmos 0.47/5, trip 1.03 V), capacitor unit scaled with gm, 7.2 mW | 85.2 uVrms | IM3 -33.9 dBc at slow_cold | rejected: IM3 missed and noise still over 80 |

The figures of attempts 1 to 3 come from `signoff sim` runs of the noise, im3 and response benches on those circuits, at the corners named.
Noise and power trade directly through the unit, and IM3 limits both the skew and the inner swing.
At slow_cold 85 C the unit's gm is 0.70 of typical while its noise density is 1.32 times typical, so the filter needs about 1.4 times the noise-power product that meets 80 uVrms at tt.
The three attempts show that this cannot be had from the unit's skew or the gain distribution without losing IM3, so noise_hot stays open in signoff/pending with these records.

## Capacitor unit and tuning

The capacitor unit is 0.74 pF at tt, half MIM and half varactor at vctrl = 1.65 V with the plates at the trip point (cap_unit bench).
It was sized so that the typical corner tunes at code 2 with vctrl near mid range.
Over the nine points of the tuning row, the tuned codes run from 0 (slow, 85 C) to 5 (fast, -40 C).
The fixed part of each bank is three units, and the node's own gate, switch, wire and load capacitance make up the remaining half unit.
