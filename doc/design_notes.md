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

With the two trip-point reference units, the filter has 141 units.
Both biquads damp their second node (see Noise at 85 C).
The balanced sets (nx1 = nx2 = 8) were chosen because they put the fewest noise units per signal unit at each node among the small integer sets.
The pole errors of these sets are -1.0 % in w0 and +2.1 % in w0/Q for biquad1, and +1.0 % and -1.4 % for biquad2.
The complex response at tt gives 50.9 dB of image rejection without mismatch (response bench, tt), close to the prototype's 50.8 dB.

## Gain distribution

Noise asks for the gain as early as possible, and IM3 asks for small swings inside the biquads.
The preamp carries a gain of 9 (nine input units over one diode-connected unit), biquad1 2/3 and biquad2 3/5, so the gain at low frequency is 3.6 (11.1 dB) and the preamp's output pole takes 0.5 to 1.8 dB of it at 2.5 MHz.
The filter's gain over the nine tuning points is 9.6 to 10.7 dB, centred on the specification's 10 dB (noise_hot attempt 6).
The first cut had biquad1 at 0 dB and biquad2 at 2/5. Its biquad1 output and biquad2 input then carried about 120 mV per tone, and IM3 was -34.7 dBc at slow_cold (im3 bench).
Moving gain from biquad1 (2/3) to biquad2 (3/5) lowers the swing at the biquad1 output and the biquad2 input by a third at the same total gain.

A run of the im3 bench with extra section outputs saved (slow_cold, first cut) gave IM3 of -54 dBc at the preamp output and -39.8 dBc at the biquad1 output, so the biquad input and feedback arrays set IM3, not the preamp.

### Preamp section

The preamp bench (benches/preamp.tcl) drives each path alone from the 1 kOhm sources and reads the preamp's outputs in place, loaded by the drawn first biquad.
Its output holds the output capacitance of every preamp unit and about 20 fF of track against the gm of one load unit, so its pole sits near f_unit / (G + 1) and moves with gm over the corners.
With ten input units, before the damping move (`signoff sim` of the preamp bench on the corrected extraction, 2026-12-23):

| Point | Gain at 10 kHz | 1.3 MHz | 2.5 MHz | 3.7 MHz | -3 dB corner |
|---|---|---|---|---|---|
| tt | 19.89 dB | 19.57 dB | 18.82 dB | 17.81 dB | 4.73 MHz |
| slow_cold | 19.93 dB | 19.64 dB | 18.92 dB | 17.96 dB | 4.88 MHz |
| fast_hot | 19.81 dB | 19.47 dB | 18.68 dB | 17.63 dB | 4.58 MHz |
| ss, 85 C, 3.135 V | 19.88 dB | 19.28 dB | 17.98 dB | 16.47 dB | 3.39 MHz |
| ff, -40 C, 3.465 V | 19.90 dB | 19.75 dB | 19.36 dB | 18.81 dB | 6.90 MHz |

With nine input units, on the damped design and the symmetric core (`signoff sim` of the preamp bench, 2026-12-23; slow_cold and fast_hot not run):

| Point | Gain at 10 kHz | 1.3 MHz | 2.5 MHz | 3.7 MHz | -3 dB corner |
|---|---|---|---|---|---|
| tt | 18.98 dB | 18.71 dB | 18.03 dB | 17.13 dB | 5.09 MHz |
| ss, 85 C, 3.135 V | 18.97 dB | 18.45 dB | 17.29 dB | 15.90 dB | 3.64 MHz |

The pole lies inside or near the channel at every point, so the preamp tilts the passband by 1 to 3 dB and refers the biquads' noise through less than its low-frequency gain at the upper band edge.
More input and load units at the same gain do not move it, a lower gain raises the biquads' noise, and crossing units at the preamp output would centre the pole at n_x f_p, which the bank and vctrl do not track.
The pole is therefore kept and counted in the synthesis, which tilts the biquads' passband up by about what the pole takes off (see Passband shape).
The gain spread that the pole causes over the corners (1.1 dB) is what the gain window is centred on.

At cold the pole's rise also raises the swing in the biquads, where IM3 is made.
Capacitance switched onto the preamp's outputs by the upper bank bits lowered it there and was tried as IM3 attempt 3, then withdrawn (see IM3 at cold).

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
At the centre frequency, noise current at an integrator's first node is referred to the section's input by its input units.
A current into the second node, which carries the damping, does not reach the output at the centre, because the first integrator holds the output at g1 Vin / g4 there.
Each section's input-referred noise at the centre in units of S_u is then the following:

| Node | Units at the node | Referred factor | Contribution to the filter input (S_u) |
|---|---|---|---|
| preamp output | 9 input + 1 load | 10 / 9^2 | 0.123 |
| biquad1 first node | 2 + 3 + 8 = 13 | 13 / 2^2, divided by 9^2 | 0.040 |
| biquad1 second node | 3 + 5 + 8 = 16 | none at the centre | 0 |
| biquad2 first node | 3 + 5 + 8 = 16 | 16 / 3^2, divided by 6^2 | 0.049 |
| biquad2 second node | 4 + 2 + 8 = 14 | none at the centre | 0 |
| total | | | 0.212 |

The second nodes' noise grows away from the centre, and the band edges carry more noise than the centre, where biquad1's gain falls to about 0.3 and the preamp's pole takes up to 3 dB.
The budget is therefore used to rank choices, and the noise bench judges them.

## Noise at 85 C, attempts

The project row noise_hot holds the noise bench to 80 uVrms at 85 C and 3.135 V at every corner.
The slow corner at 85 C is the worst case, since the unit's gm there is 0.70 of typical and its noise density 1.32 times typical.

### Bound

The noise of a filter built from one unit scales as 1 / (units) in power while its power scales as the units, so for a given set of ratios noise^2 x power is fixed, and only the unit counts' shape and the split of power between sections move it.
The per-generator .noise breakdown of the first extracted design at ss, 85 C, 3.135 V (94.0 uVrms, 7.40 mW at tt, design review finding R30) splits the noise power as follows: preamp input units 17.4 %, preamp load 1.7 %, biquad1 first node 13.4 %, second node 27.9 %, biquad2 first node 25.2 %, second node 14.2 %, flicker 2.6 %.
The crossing units that the 2.5 MHz shift needs carry 8 of the 18, 11, 18 and 12 units of those four nodes, so they give 46.9 % of the noise power through that design's preamp, and about 24.5 % through a preamp flat at its low-frequency gain (the preamp bench gives 0.52 of its low-frequency power gain over the upper part of the band at ss 85 C, where the noise density peaks).

| Case | Noise power kept | Best split of 7.5 mW between the preamp (22 units) and the biquads (118 units) | Noise at ss, 85 C |
|---|---|---|---|
| crossing units and preamp alone, preamp flat | 19.1 % + 24.5 % | preamp 1.25x, biquads 0.97x | 58.6 uVrms |
| every unit of the balanced sets, preamp flat | 19.1 % + 40.7 % + 2.6 % | preamp 1.1x, biquads 0.98x | 72.4 uVrms |
| the first extracted design as it was | 100 % | as drawn | 94.0 uVrms |

Each split minimises A / p + B / b for a preamp scaled by p and biquads scaled by b within 144 units of 52.1 uW (7.5 mW at tt), two of them the reference.
The bound is therefore 58.6 uVrms, below the 80 uVrms of the row, so the row is not out of reach by analysis.
The flat preamp of the two bounds has no circuit with this unit inside the power row (see Preamp section), and the shape of the synthesis sets, not the power, is what the attempts work on.

### Candidates

| Candidate | Units | Noise budget against the first design | Risk |
|---|---|---|---|
| damping arrays on the second nodes | none | biquad1 first node 13 units instead of 18, biquad2 16 instead of 18, second nodes silent at the centre; 78 to 81 uVrms on paper | the first nodes carry n2 / n3 of the output at the centre, so IM3 |
| preamp of nine input units | 2 fewer | preamp 10/81 instead of 11/100, biquads referred through 0.9 dB less gain, about +8 % noise | none; centres the gain and lowers every inner swing by 0.9 dB |
| unit 2 % wider | none, 2 % more current | -1 % noise | power row margin |
| common-mode ratio 0.50 | none, 5 % less current | 89.5 uVrms on paper | the common-mode loop gain reaches one |

### Attempts

| Attempt | Change | noise at slow_cold, 85 C | Other rows | Result |
|---|---|---|---|---|
| first cut | k = 0.65, biquad gains 1 and 2/5 | 94.3 uVrms | IM3 -34.7 dBc at slow_cold | noise_hot and im3 missed |
| 1 | n-skewed unit (nmos 3.2/5, pmos 0.4/5, trip 0.93 V), same power | 67.0 uVrms at tt 85 C | IM3 -26.4 dBc at tt | rejected: the moderate-inversion nmos costs about 11 dB of IM3 |
| 2 | k = 0.55, 7 % more unit current, biquad gains 2/3 and 3/5 | 92.6 uVrms | IM3 -41.0 dBc at slow_cold, noise 75.5 uVrms at fast_hot | kept then; noise_hot still missed |
| 3 | attempt 2 with a mild n skew (nmos 2.13/5, pmos 0.47/5, trip 1.03 V), capacitor unit scaled with gm, 7.2 mW | 85.2 uVrms | IM3 -33.9 dBc at slow_cold | rejected: IM3 missed and noise still over 80 |
| 4 | damping arrays on the second nodes | 74.3 uVrms | IM3 -34.2 dBc, gain up to 11.55 dB | rejected: IM3 and gain_temps missed |
| 5 | attempt 4 with a preamp of nine input units | 80.5 uVrms | IM3 -35.8 dBc, gain 9.58 to 10.71 dB, 7.29 mW | noise_hot missed by 0.5 uVrms |
| 6 | attempt 5 with every unit device 2 % wider | 79.7 uVrms | IM3 -35.7 dBc, gain 9.57 to 10.70 dB, 7.41 mW | kept |

Attempts 1 to 3 were made on the schematic before the core was drawn, and attempts 4 to 6 on the corrected extraction; each has its record in doc/attempts.
The figures come from `signoff sim` runs of the noise, im3, power, cm_step and response benches at the corners named there.
Moving the damping gave the noise, and the preamp's ninth unit and the wider unit bought IM3 and the power back, so every row is met with small margins.

## IM3 at cold

The locked corners never pair -40 C with a high supply, and there IM3 missed its -35 dBc row at every process: -34.41, -34.55 and -34.64 dBc at tt, ss and ff at 3.465 V, and -34.42 and -33.51 dBc at tt and ff at 3.135 V (range record before the attempts, see Whole operating range).
Three attempts followed, each written down before its runs (doc/attempts/im3_cold_1.md to im3_cold_3.md).
Noise at 85 C and power had no margin to trade, so each attempt acts at cold alone.

A run of the im3 bench with inner nodes saved (tt, -40 C, 3.135 V, 2026-12-24) shows where the products come from:

| Node | Tones at 2.2 and 2.8 MHz | Products at 1.6 and 3.4 MHz | IM3 |
|---|---|---|---|
| preamp output | 125.6, 120.5 mV | 0.25, 0.21 mV | -53.9 dBc |
| first biquad, first node | 133.0, 138.9 mV | 0.96, 1.46 mV | -39.6 dBc |
| first biquad, output | 79.0, 81.2 mV | 0.48, 0.99 mV | -38.3 dBc |
| filter output | 49.4, 51.1 mV | 0.40, 0.97 mV | -34.4 dBc |

The first biquad makes the products, where its first node swings most and carries about 3.4 mV of common mode at the 0.6 MHz difference frequency.
The second biquad then lifts the 3.4 MHz product by about 4 dB against the 2.8 MHz tone, because its higher Q peaks toward the band edges.
The same run at 3.465 V read 1.75 dB less IM3 at the first biquad's output and at the filter output, so the low supply's smaller overdrive in the units accounts for the difference between the two supplies.

| Attempt | Change | IM3 at -40 C, 3.465 V (tt, ss, ff) | IM3 at -40 C, 3.135 V (tt, ff) | Noise at ss, 85 C, 3.135 V | Result |
|---|---|---|---|---|---|
| before | | -34.40, -34.56, -34.64 dBc | -34.42, -33.51 dBc | 79.65 uVrms | |
| 1 | bank-switched MIM at the preamp output, 42 fF steps, on every bit | -, -, -36.60 dBc | not run | 79.69 uVrms | rejected: floating plates, and the code choice found to matter more |
| 2 | tuning at the lowest code that reaches the centre | -36.17, -36.91, -36.20 dBc | -34.42, -34.52 dBc | 79.65 uVrms | kept |
| 3 | attempt 2 with 120 fF steps at the preamp output on bits 1 and 2 | -36.80, -38.23, -37.05 dBc | -35.36, -35.60 dBc | 79.71 uVrms | withdrawn: the switched plates stalled transients |

Attempt 2 works through the varactors.
Above code 0 each code's fine range is wider than the step to the next code, so two codes often reach 2.5 MHz, and the lower one holds vctrl lower.
Held at code 4, the tt die at -40 C and 3.465 V tunes at 2.05 V and reads -34.40 dBc, and at code 3 it tunes at 1.48 V and reads -36.17 dBc.
The reason written with attempt 2, that C(V) is flatter at the lower vctrl, is wrong.
The unit's C(vctrl) with the plates at 1.2 V (cap_unit bench at tt, -40, 27 and 85 C, 2026-12-24) has its inflection, where it falls fastest (0.28 to 0.34 pF/V), at 1.42 to 1.43 V at every temperature, and it bends most near 1.2 V and 1.6 V.
The varactors follow vctrl less the plates' common mode, the trip point, which the gm_unit bench puts at 1.22, 1.19 and 1.16 V at -40, 27 and 85 C, so the inflection lies near 1.45 V of vctrl at -40 C.
At -40 C the lower code therefore holds vctrl of the typical and slow dice near the steepest part of C(V), not the flattest (1.07 to 1.47 V in the range record), while the fast die tunes at 0.74 and 0.88 V, below it.
The model's split of IM3 (doc/model.md, IM3 by mechanism) fits this.
The products come from the common-mode current of the units' outputs (k2o), which the units' gm dependence on their input common mode (alpha) turns into differential current in the first biquad, and the varactors' capacitance against the plates' common mode (Ccm), which follows the slope of C(V), partly cancels that path (1.0 dB at tt).
At code 3 the slope at -40 C is about three times what it is at code 4 (0.32 against 0.11 pF/V), so the cancellation is stronger there.
The model has not been run at a held code, so this reason rests on the split at tt and the slopes, not on a split at -40 C.
Attempt 3 works through the swing.
Under the rule of attempt 2 the typical and hot dice tune at code 0 or 1 and the fast or cold ones at code 2 or 3, so capacitance switched in by bits 1 and 2 lowers the preamp's pole and gain at cold alone.
At tt, -40 C and 3.135 V the preamp's corner falls from about 6 MHz to 4.0 MHz and its gain at 2.5 MHz to 17.6 dB (preamp bench), and IM3 improves by 0.9 dB.
The slow die at -40 C and 3.135 V (the slow_cold corner) tunes at code 1, which neither attempt moves, and stays at -35.10 dBc.
Attempt 3 met the row at every cold point in its own runs, but the switched plates of its capacitors made the simulator's time step collapse in the start-up, function, offset and common-mode transients at some corners, with a junction diode and with a small varactor as the plate's DC path alike (doc/failure_pole_cap_plate.md).
It was withdrawn, so the design as it stands is that of attempt 2.
IM3 at -40 C and 3.135 V stays unmet at -34.42 dBc (tt) and -34.52 dBc (ff) and is listed in signoff/pending.
Every lever left there acts at the typical die too, because it tunes at the same code, or costs noise at 85 C, which has no margin: a lower common-mode ratio, less preamp gain, or a less skewed unit.

## Capacitor unit and tuning

The capacitor unit is 0.74 pF at tt, half MIM and half varactor at vctrl = 1.65 V with the plates at the trip point (cap_unit bench).
It was sized so that the typical corner tunes at code 2 with vctrl near mid range, which it did on the schematic.
On the damped design with the symmetric core the typical corner tunes at code 2, and over the nine points of the tuning row the tuned codes run from 0 (slow at 85 C) to 5 (fast, -40 C) (final CI run of 2026-12-23).
The slow die at 85 C reaches 2.5 MHz at code 0 with vctrl at 1.75 V, so about 1.45 V of the fine range is left at that end.
The tuning search takes the lowest code that reaches 2.5 MHz, because IM3 at -40 C is better there (see IM3 at cold).
With it the typical corner tunes at code 1 and 1.20 V, and the nine points use codes 0 to 3 (IM3 attempt 3 runs, 2026-12-24).
The fixed part of each integrator is three units, two inside cap_bank and one beside it in the biquad.
The output integrator of the second biquad, which carries the rated load of 0.5 pF per pin, takes a half unit (cap_half) in place of its third unit.
The half unit holds 15 of the unit's 29 varactor fingers and two MIM halves of 10.58 um (170 fF each), which is half the unit's MIM and 152 fF more across the output.
The extra MIM sets the passband's tilt (see Passband shape).
The node's own gate, switch and wire capacitance come on top, and the drawn core shows that they are larger than first estimated (see Drawn core).

## Passband shape

The passband ripple is the largest minus the smallest gain of the +f response from 1.3 to 3.7 MHz, and the response bench prints it at every corner.
The preamp's output pole (see Preamp section) takes 0.9 to 2.6 dB more at 3.7 MHz than at 1.3 MHz, most at the slow and hot end.
The synthesis counts it: the biquads are given an upward tilt of about the same size, so the whole response is flat and the preamp is not.

The tilt comes from the second biquad's output integrator.
Its half unit carries 152 fF more MIM than half the unit's, so that integrator runs 3 to 5 % slower than the first one, the more at the lower codes.
The second biquad's peak at the upper band edge then rises and the one at the lower edge falls, which gives the biquads a rising tilt.
Before the change the biquads' own ripple already grew with temperature (0.93 to 1.36 dB), as the preamp's fall does (0.85 to 2.59 dB), and the runs with the extra MIM read under 1 dB at all nine points, so the one fixed trim serves every tuning point that was run.

The figures below come from `signoff sim signoff/complex_filter.toml response --corner CORNER --samples 0` at tt, slow_cold and fast_hot (runs of 2026-12-23), before and after the extra MIM.
The preamp's fall and the biquads' own ripple before the change come from AC runs of the same tuned decks with the preamp and first-biquad outputs saved, outside the project's benches.

| Process | Temperature | Preamp fall, 1.3 to 3.7 MHz | Biquads' own ripple, before | Ripple, before | Ripple, with the extra MIM |
|---|---|---|---|---|---|
| tt | -40 C | 1.12 dB | 0.95 dB | 0.84 dB | 0.75 dB |
| tt | 27 C | 1.60 dB | 1.19 dB | 0.96 dB | 0.83 dB |
| tt | 85 C | 2.07 dB | 1.36 dB | 1.35 dB | 0.85 dB |
| ss, 3.135 V | -40 C | 1.52 dB | 0.93 dB | 1.82 dB | 0.69 dB |
| ss, 3.135 V | 27 C | 2.06 dB | 1.33 dB | 1.40 dB | 0.92 dB |
| ss, 3.135 V | 85 C | 2.59 dB | 1.36 dB | 2.30 dB | 0.80 dB |
| ff | -40 C | 0.85 dB | 0.97 dB | 0.59 dB | 0.81 dB |
| ff | 27 C | 1.25 dB | 1.09 dB | 0.79 dB | 0.80 dB |
| ff | 85 C | 1.67 dB | 1.29 dB | 0.92 dB | 0.84 dB |

Before the change, the first biquad peaked near 2.7 MHz and the biquads together showed a dip near 1.9 MHz and a peak near 3 MHz, while the preamp's fall pulled the upper edge down.
The same AC runs with capacitance added at single nodes, before retuning, showed that only the second biquad's output node moves the tilt without moving the centre. Across it, 100 fF left 1.13 dB at ss and 85 C, 150 fF gave 0.75 to 0.89 dB at every point, and 180 fF gave 1.05 dB at ff and 85 C.
The first biquad's nodes move its centre and the second biquad's first node moves both, so neither was used.
With the extra MIM the nine points read 0.69 to 0.92 dB, the gain 9.61 to 10.70 dB, and the image rejection without mismatch 49.7 to 50.5 dB.
The flat band costs IM3 a little, because the upper product at 3.4 MHz no longer falls on the preamp's slope: the im3 bench at slow_cold read -35.09 dBc against -35.58 dBc before, inside the -35 dBc row.
Noise at ss, 85 C and 3.135 V read 79.65 uVrms against 79.78, and the fine range at slow_cold 1.333 against 1.357 (`signoff sim` of the noise, im3 and tuning_range benches, 2026-12-23).

## Mismatch budget

The sensitivity bench (`make sensitivity`, benches/sensitivity.tcl) moves one array of the I path at a time by its own sigma at tt and reads the change of the complex image response at 2.5 MHz.
It runs on the extracted first biquad, beside the schematic preamp and the schematic second biquad.
An array of n units moves its gm by sigma_gm / sqrt(n) and its summed residual output conductance by sqrt(n) sigma_gout, with sigma_gm 0.35 % and sigma_gout 0.44 % of a unit's gm (30 samples of the gm_unit bench at tt).
A capacitor array moves by sigma_C / sqrt(n), with sigma_C 0.07 % (30 samples of the cap_unit bench at tt), where n counts the units switched onto the integrator at the tuned code (five at code 2).
The unit counts are read from the schematics in circuit/.

In the preamp and the second biquad, an array is moved through a copy of gm_unit with wider signal inverters or a wider cross pair.
In the extracted first biquad, the devices are moved in place.
A gm case widens the signal-inverter devices of its array, which are found by gate net, drain net and width (the input array has its gates on inip and inin and its drains on v1ip and v1in).
The kit's deck writes source and drain in either order, so the drain is taken as the terminal that is not on the bulk's net.
A residual conductance case widens the cross pairs of n units at the array's output node, because the cross pairs of every unit at that node are in parallel between the same nets.
A capacitor case scales every MIM and varactor device on the integrator's plates and on its bank's group plates.
The bench stops with an error when a selection finds another device count than the schematic gives: 4 n for a gm case, four per unit at the node for a residual conductance case, and five per capacitor unit.

The figures below are from `make sensitivity` on the extracted core of the damped design (nine preamp input units), run of 2026-12-23, which tuned the filter to code 2 and vctrl 2.072 V.

| Array (I path) | Units | Quantity | Image at one sigma, dB below the signal | Share of the image power |
|---|---|---|---|---|
| preamp input | 9 | residual conductance | 45.1 | 79.3 % |
| preamp load | 1 | residual conductance | 54.7 | 8.8 % |
| preamp load | 1 | gm | 56.1 | 6.3 % |
| biquad1 input | 2 | gm | 58.3 | 3.8 % |
| preamp input | 9 | gm | 64.9 | 0.8 % |
| biquad1 crossing x1 | 8 | residual conductance, gm | 68.2, 69.4 | 0.7 % |
| every other array of biquad1, its capacitors, biquad2's input | | | 72.5 to 119.0 | 0.1 % in all |

Both paths together give 41.1 dB at one sigma, with the Q path taken to add as much as the I path, so the worst of 24 samples lands near 32 dB, as the sign-off run finds (32.1 dB).
With the damping on the second node, the damping, forward and x2 arrays of biquad1 no longer move the image at the centre (98 to 112 dB).
Without mismatch, the same run places the image 50.5 dB below the signal on the I output.
The preamp output node holds the residual conductance of every preamp unit against the gm of its one load unit, and nothing averages it.
The arrays of the extracted first biquad move the image about as their schematic did, and biquad2 and the capacitors do not matter.
Only tt was run, and the Q path's arrays were not moved.

### Mends

| Mend | Units and power | Noise | Result |
|---|---|---|---|
| 1: common-mode and cross-pair devices of twice the area at the same W/L (L 7.07 um), in every unit | none | none | simulated, rejected |
| two load units and eighteen input units | 20 more, 8.3 mW | biquads divided by the same 81 | not tried: power row missed |
| preamp gain 9/2, biquads twice the gain | 12 more, 7.9 mW | biquads' input noise power times 4 | not tried: power row missed |

Mend 1 lowered sigma_gout to 0.31 % (gm_unit bench, 30 samples) and raised the worst image rejection of 8 samples at tt from 32.6 to 35.8 dB.
It also doubled the gate capacitance on every output, which put the preamp's output pole into the band: the gain at tt fell from 10.59 to 9.65 dB (9.03 dB at 85 C) and the fine range at slow_cold from 1.40 to 1.34 (response and tuning_range benches on the schematic, in a scratch copy).
Later the drawn core's wiring took the rest of that margin, so mend 1 was not kept.
The retry on the corrected extraction and the damped design (doc/attempts/mismatch_mend_1.md) raised the worst of 8 samples at tt by 2.8 dB and was rejected again, on noise at ss, 85 C and 3.135 V (90.7 uVrms) and the gain at tt and 85 C (8.22 dB).
The tenth preamp input unit, added for noise, raises the residual sum by about 5 %.
The image rejection row is met, and the 40 dB stretch row stays open.

### Mismatch record

`make mismatch` runs the response and offset benches with 40 fixed-seed samples at each corner on the extracted first biquad, and benches/mismatch_record.tcl summarises them.
The record below is of the design as it stands, which tunes at the lowest code that reaches 2.5 MHz (`make mismatch` of 2026-12-24, 07:05 to 07:52 UTC, each of its six runs stamped under build/mismatch/).

| Corner | Image rejection mean | Sigma | Worst | Offset mean | Sigma | Worst |
|---|---|---|---|---|---|---|
| tt | 40.49 dB | 4.86 dB | 32.11 dB | 4.59 mV | 2.48 mV | 10.65 mV |
| slow_cold | 39.29 dB | 5.13 dB | 30.29 dB | 4.34 mV | 2.37 mV | 9.85 mV |
| fast_hot | 41.42 dB | 4.73 dB | 32.83 dB | 4.90 mV | 2.58 mV | 11.43 mV |

The worst of 120 samples (slow_cold sample 27) is 0.29 dB above the row's 30 dB, and about 10 dB below the 40 dB stretch row, which 64 of the 120 samples miss.
The offset stretch of 10 mV is missed by 4 samples in 120.
The record of 2026-12-23, made before the tuning rule on the same circuits, read the same means, sigmas and worst samples to the 0.1 dB and 0.1 mV that it gave.
The record of the design before the damping move read a mean of 41.6, 40.4 and 42.6 dB and a worst of 31.6, 30.7 and 32.1 dB.
Between the two records the damping move, the wider unit, the corrected extraction and the passband tilt changed together, so the 1 dB lower mean is not assigned to one of them.

## Drawn core

The first biquad is drawn by layout/biquad1.py and extracted by layout/extract.tcl (`make layout`).
KLayout has no Tcl binding, so the drawing script is KLayout Python with the kit's PCells.
It draws three tiles once and places them on a fixed grid, 409.4 by 300.7 um (0.123 mm2):

| Tile | Size | Contents |
|---|---|---|
| gm unit | 11.46 x 16.1 um | the twelve devices of gm_unit, the outp half the mirror image of the outn half |
| capacitor unit | 26.0 x 38.59 um | the three varactors, a vss bar outside each of the p and n bars, and the two MIM halves stacked, the upper the mirror image of the lower about the tile's horizontal centre line |
| switch | 17.72 x 13.9 um, on a 19.5 um slot | the two transmission gates, the p side the mirror image of the n side, the four hold devices, and the bars in the order selb, up, p, ref, n, un, selb |

Every port of a tile is a horizontal Metal2 bar, and a vertical Metal3 strap joins each bar to its track in a channel of Metal2 tracks.
The two gm rows face the signal channel from both sides, and each capacitor bank pair has its own channel between its switch row and its two capacitor rows.
The first biquad's capacitor block sits above the gm rows and the second integrator's below, mirror images of each other, so that every riser from the signal channel to a bank channel crosses one gm row and one switch row.
Vertical lines in the side margins carry the risers, the control nets and the rails, each I line with its Q twin at the mirrored place in the other margin and a vss line on each side of every riser pair.

The tracks of each channel and the strap lanes of each tile are written as tables at the top of the script (SIGNAL_TRACKS, BANK_TRACKS, GM_LANES, CAP_LANES, SWITCH_LANES).
The script checks that no two straps of different nets in one channel come closer than the 0.8 um pitch and stops otherwise.
Four switch slots span three capacitor tiles (78 um), so the switch lanes take one offset in even slots and another in odd slots to stay clear of the capacitor lanes.
The unit counts live only in GM_ROWS, CAP_ROWS and SWITCH_ROW.
The fixed units sit in the capacitor row next to the channel, which keeps the straps of the integrator nodes short.

p and n, and I and Q, see the same wiring by construction:

- Every track pair has a vss track on each side, and two vss tracks part the nodes of the signal channel and the control tracks of a bank channel from its node pairs.
- A strap spans both tracks of its pair, and a strap to an integrator node spans the I and Q pairs of that node, so that p and n straps, and I and Q straps, have the same length and cross the same tracks. Inside a tile a strap spans all the signal bars.
- The capacitor straps run in the lane order vss, p, n, vss, right over the tile's own p and n risers, and vctrl has its own lane at the tile edge between two vss lanes. vctrl reaches the varactor wells through a stub at mid-height.
- Every second gm unit of a path takes both inputs and both outputs swapped, which is the same circuit, so p and n take turns on each bar and lane of the tile.
- The second integrator's bank channel takes its Q pairs first, the first integrator's its I pairs, and each channel's bank groups are mirrored about the middle of their block.

The I and Q units of every array are interleaved I Q Q I along the row, and so are the capacitor units of every group and the switches.
Arrays of an even count per path share one centroid exactly.
An array of an odd count (damping 5, forward 3, feedback 3, the three fixed capacitor units and bit 0) cannot on a grid of whole tiles, and its I and Q centroids lie one tile pitch divided by the count apart.
Every row ends in a dummy tile whose devices are off on their rails (gm_dummy, cap_dummy and switch_dummy in the schematic).
doc/failure_track_coupling.md gives the reason for the shield tracks, and doc/failure_shield_reach.md the reason for the shields' full length.

### Extracted wiring

The extracted netlist holds the devices as the kit's KLayout deck extracts them and the wiring capacitance that Magic finds, by label name.
Magic extracts the core cell by cell, and the capacitance inside every kit device cell (SVaricap, cmim, nmosHV, pmosHV and the taps) is left out, because the device models carry it.
Magic does not know the varactor: it reads its gates as four stray lv pmos and adds its own gate-to-gate and gate-to-well capacitance, 30 to 33 fF a varactor cell, which the kit's model already holds in its C(V).
The MIM cells keep their plates' capacitance to the substrate, because the kit's cap_cmim leaves it to extraction, and lose only the 0.6 fF plate-to-plate fringe.
layout/extract.tcl counts Magic's devices cell by cell (a varactor cell counts as one varactor) and stops when they differ in number or kind from the kit deck's; tests/test_extract.tcl shows it stopping on a missing and on a stray device.
ext2spice cannot name the varactors' well diffusion, so about 14 fF of coupling onto it, over the whole core, is dropped.

`make layout` prints the wiring of every net pair.
The first extraction kept every capacitor of a flat Magic run; the corrected one is `make layout` of the drawing before the symmetric redraw.

| Net (I, Q) | p, flat run | n, flat run | p, corrected | n, corrected | p to n, corrected |
|---|---|---|---|---|---|
| first node (v1) | 816, 819 fF | 831, 830 fF | 480, 489 fF | 501, 498 fF | 254, 256 fF |
| second node (out) | 733, 740 fF | 753, 754 fF | 440, 451 fF | 461, 461 fF | 222, 225 fF |
| input (in) | 35, 34 fF | 36, 35 fF | 31, 30 fF | 32, 31 fF | 12, 12 fF |
| bank group of one unit | 190 fF | 194 fF | 117, 118 fF | 121, 122 fF | 59 fF |
| bank group of two units | 315 fF | 323 fF | 172 to 176 fF | 182 fF | 91, 92 fF |
| bank group of four units | 525 fF | 541 fF | 246 to 251 fF | 263 to 265 fF | 133 to 136 fF |

Each p and n figure is the whole wiring of that net, the p to n part included.
The second biquad, which is not drawn, carries the corrected values as its estimates (bank_wiring and its node loads), its output node half a capacitor tile less for its half unit.
A gm tile extracted alone gives 4.7 fF on each output bar (8.1 fF before the device cells were left out), so the preamp's output carries 72 fF for the bars of its eleven units and a short track.

`make layout` of the symmetric drawing prints these figures, each the largest of its kind:

| Budget | Value | Extracted | Met |
|---|---|---|---|
| Wiring per integrator node | 550 fF | 516 to 542 fF in all, 224 to 247 fF of it between p and n | yes |
| p and n difference of a node pair | 4 fF | 1.4 fF (v1), 0.9 fF (out), 0.4 fF (in), 0.6 fF (bank groups) | yes |
| I and Q difference of a node pair | 4 fF | 0.8 fF (v1), 2.2 fF (out), 0.4 fF (in), 1.8 fF (bank groups) | yes |
| Area | 0.15 mm2 | 0.123 mm2 | yes |
| Layout, DRC, LVS and extraction | 6 minutes on 8 cores | about 1.5 minutes | yes |

The report of `make layout` ends with an I - Q line for every node pair.
Magic extracts the whole core in one step (extract stepsize 1000 in layout/extract.tcl).
With the kit's 7 um steps, which Magic counts from the core's corner, the coupling across each step edge is approximated, and the I and Q tracks, which lie at different places against that grid, read up to 5 fF apart (5.0 fF on v1) where a flat extraction gives 0.8 fF (doc/failure_extraction_steps.md).
With this extraction and the extra MIM of the passband tilt, the response bench at tt tunes at code 2 (vctrl 2.12 V) to 2.501 MHz, with 10.28 dB of gain, 50.2 dB of image rejection without mismatch and 0.83 dB of ripple (`signoff sim` of the response bench, 2026-12-23).

## Whole operating range

The locked corners pair ss with -40 C and 3.135 V and ff with 85 C and 3.465 V, so none of them combines cold with a high supply or hot with a low one.
`make -j3 range` runs the response, noise and im3 benches at tt, ss and ff (through the corners tt, slow_cold and fast_hot) at -40 and 85 C with 3.135 and 3.465 V, and cm_step and startup at ss and ff at the same four points, all on the extracted first biquad without mismatch samples.
The tt corner's own point is run beside them.
Each bench and corner has its own folder and stamp under build/range/, and each run takes one core.
benches/range_record.tcl prints the table below from each run's spec/values.csv, and takes the tuned code, the image rejection without mismatch and the ripple from the response bench's log, because a run without samples has no row for them.
The margin is in dB for dB figures and in percent of the limit for the others, and a margin under 1 dB or 5 % is marked near.
The code column gives one code where the response, noise and im3 benches tuned alike, which they did at every point.
The ripple limit is the 1 dB passband goal, not a binding row.
The table below comes from `make -j3 range` of 2026-12-24 (06:27 to 06:53 UTC, at nice 10 on a machine shared with other jobs) on the design as it stands, which tunes at the lowest code that reaches 2.5 MHz in one ngspice session per search.
Every one of its eighteen runs has its command, exit status and finishing time in its stamp under build/range/; the three im3 runs exit 1, because IM3 misses at -40 C and 3.135 V, and the record keeps their figures.

| Point | Code | Centre error (%) | Gain (dB) | Image rejection (dB) | Attenuation (dB) | Ripple (dB) | Noise (uVrms) | IM3 (dBc) | CM settling, preamp (ns) | CM settling, biquad1 (ns) | CM settling, biquad2 (ns) | CM overshoot (%) | Start-up (us) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 27 C, 3.3 V (tt) | 1 | 0.05226 | 10.3 | 50.13 | 54.87 | 0.7085 | 57.47 | -38.29 | 8.668 | 28.61 | 33.69 | 1.861 | 5.856 |
| tt, -40 C, 3.135 V | 2 | 0.0103 | 10.5 | 50.28 | 54.48 | 0.6411 | 46.18 | -34.41 | not run | not run | not run | not run | not run |
| tt, -40 C, 3.465 V | 3 | 0.1194 | 10.68 | 50.46 | 53.89 | 0.6459 | 42 | -36.21 | not run | not run | not run | not run | not run |
| tt, 85 C, 3.135 V | 0 | 0.06472 | 9.78 | 49.76 | 55.87 | 0.9043 | 74.7 | -39.74 | not run | not run | not run | not run | not run |
| tt, 85 C, 3.465 V | 1 | 0.03401 | 10.05 | 50.07 | 55.4 | 0.7159 | 68.09 | -38.91 | not run | not run | not run | not run | not run |
| ss, -40 C, 3.135 V (slow_cold) | 1 | 0.05458 | 10.42 | 50.19 | 54.84 | 0.6863 | 49.5 | -35.09 | 8.326 | 27.09 | 32.33 | 2.757 | 5.621 |
| ss, -40 C, 3.465 V | 2 | 0.02149 | 10.64 | 50.3 | 54.09 | 0.5709 | 44.58 | -36.9 | 7.543 | 27.32 | 32.11 | 2.636 | 4.677 |
| ss, 85 C, 3.135 V | 0 | 0.06234 | 9.609 | 49.67 | 56.31 | 0.8055 | 79.61 | -37.41 | 10.44 | 23.71 | 27.94 | 2.442 | 5.796 |
| ss, 85 C, 3.465 V | 0 | 0.1036 | 9.986 | 49.82 | 55.53 | 1.033 | 72.21 | -40.47 | 9.235 | 25.62 | 31.08 | 2.464 | 7.842 |
| ff, -40 C, 3.135 V | 2 | 0.002179 | 10.56 | 50.3 | 54.04 | 0.7019 | 43.34 | -34.52 | 7.56 | 28.22 | 34.55 | 2.581 | 5.915 |
| ff, -40 C, 3.465 V | 3 | 0.104 | 10.71 | 50.42 | 53.4 | 0.5986 | 39.64 | -36.25 | 6.983 | 28.27 | 34.28 | 2.151 | 4.883 |
| ff, 85 C, 3.135 V | 1 | 0.002548 | 9.863 | 50.02 | 55.67 | 0.7858 | 70.12 | -37.55 | 9.432 | 24.86 | 30.17 | 3.11 | 4.822 |
| ff, 85 C, 3.465 V (fast_hot) | 1 | 0.01676 | 10.13 | 50.1 | 54.99 | 0.7347 | 64.48 | -41.8 | 8.698 | 29.33 | 34.66 | 2.963 | 6.071 |

| Figure | Rows | Worst | Point | Limit | Margin | Status |
|---|---|---|---|---|---|---|
| Centre error | tuning | 0.1194 % | tt, -40 C, 3.465 V | max 3 % | +96.02 % | met |
| Gain | gain, gain_temps | 10.71 dB | ff, -40 C, 3.465 V | 8.5 to 11.5 dB | +0.79 dB | near |
| Image rejection | image_rejection, no mismatch | 49.67 dB | ss, 85 C, 3.135 V | min 30 dB | +19.67 dB | met |
| Attenuation | attenuation | 53.4 dB | ff, -40 C, 3.465 V | min 30 dB | +23.40 dB | met |
| Ripple | passband goal | 1.033 dB | ss, 85 C, 3.465 V | max 1 dB | -0.03 dB | missed |
| Noise | noise, noise_hot | 79.61 uVrms | ss, 85 C, 3.135 V | max 80 uVrms | +0.48 % | near |
| IM3 | im3 | -34.41 dBc | tt, -40 C, 3.135 V | max -35 dBc | -0.59 dB | missed |
| CM settling, preamp | cm_settle_preamp | 10.44 ns | ss, 85 C, 3.135 V | max 500 ns | +97.91 % | met |
| CM settling, biquad1 | cm_settle_biquad1 | 29.33 ns | ff, 85 C, 3.465 V (fast_hot) | max 500 ns | +94.13 % | met |
| CM settling, biquad2 | cm_settle_biquad2 | 34.66 ns | ff, 85 C, 3.465 V (fast_hot) | max 500 ns | +93.07 % | met |
| CM overshoot | cm_overshoot | 3.11 % | ff, 85 C, 3.135 V | max 20 % | +84.45 % | met |
| Start-up | startup, startup_hot | 7.842 us | ss, 85 C, 3.465 V | max 10 us | +21.58 % | met |

IM3 misses its -35 dBc row at -40 C and 3.135 V on the typical and fast dice (-34.41 and -34.52 dBc), which the project row im3_cold_low judges and signoff/pending lists after three attempts (see IM3 at cold).
At -40 C and 3.465 V it reads -36.21, -36.90 and -36.25 dBc at tt, ss and ff, so im3_cold is met by 1.2 dB, and the slow_cold corner reads -35.09 dBc.
Noise at ss, 85 C and 3.135 V (79.61 uVrms) and the gain at ff, -40 C and 3.465 V (10.71 dB) are within the near band, and the project rows noise_hot and gain_temps already judge both points.
The ripple exceeds its goal by 0.03 dB at ss, 85 C and 3.465 V.
Every other figure keeps at least 19.6 dB or 21 % of margin over the range.
The tuned codes run from 0 (85 C) to 3 (-40 C, 3.465 V), and the response, noise and im3 benches tuned to the same code at every point.

cm_step and startup were not run at the four extremes of tt.
Image rejection under mismatch is in the mismatch record, not here.

The first range record (`make -j3 range` of 2026-12-24, 00:07 to 00:58 UTC) was made on the design before the tuning rule, which tuned one or two codes higher at -40 C (codes 2 to 5).
It read IM3 from -34.41 to -34.64 dBc at -40 C and 3.465 V and -33.51 dBc at ff, -40 C and 3.135 V, the figures that the IM3 attempts started from. Its gain, rejection, attenuation, ripple and noise lay within 0.25 dB or 2 % of the table above, while start-up and common-mode settling moved with the code (start-up 2.2 to 7.9 us then, 4.7 to 7.8 us now).
Its im3 runs had stopped the target, because `signoff sim` exits 1 when a row misses; the target now keeps a run that exits 1 with its values.csv and records its status.
