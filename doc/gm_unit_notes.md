# Transconductor unit

`gm_unit inp inn outp outn vdd vss` is a Nauta six-inverter cell of sg13_hv devices on the 3.3 V rail.
Every transconductor in the filter is an array of this unit.
Inverters 1 and 2 take the inputs, inverters 3 and 5 are diode-connected at each output, and inverters 4 and 6 are cross-coupled between the outputs.
The diodes set the output common mode, and the cross pair, a little stronger than the diodes, cancels the differential output conductance.

| Inverter | Role | nmos W (um) | pmos W (um) |
|---|---|---|---|
| 1, 2 | signal | 1.17 | 0.585 |
| 3, 5 | common-mode diode | 0.644 | 0.322 |
| 4, 6 | cross pair | 0.654 | 0.322 |

Every device is 5 um long.
With the nmos twice as wide as the pmos, the trip point sits near 1.19 V, and that trip point is the common mode at every integrator node.

## Bench

benches/gm_unit.sp ties all four signal pins of one unit together and buffers that node as the bias for the unit under test.
Each figure comes from its own copy of the unit, so one run gives them all.

| Figure | Meaning |
|---|---|
| trip_v | output voltage of the unit with all four signal pins tied (V) |
| gm_uS | differential short-circuit output current per differential input volt, at 1 kHz |
| gout_uS | differential output conductance, inputs at the trip point, at 1 kHz |
| gcm_uS | conductance of both outputs driven together, at 1 kHz |
| idd_uA | supply current of one unit |
| gm_per_i | gm_uS over idd_uA (1/V) |
| noise_nv | input-referred differential noise density at 2.5 MHz (nV/rtHz) |

gm_uS and gout_uS are taken at the differential port, as the current in a floating short between the outputs, which is half the difference of the two output currents.
With this definition, gm over a floating differential capacitance (such as the 1 pF capacitor unit) is the unity-gain angular frequency of the integrator.
The gm of one signal inverter is twice gm_uS.
gcm_uS is the total current into both outputs per volt of common-mode drive.

For noise, the outputs are loaded by a noiseless 5 pF capacitor per pin, and the differential input comes from one source split by noiseless controlled sources.
The output noise between the outputs is then divided by the gain from that source, so noise_nv includes every device of the unit.

## Results across corners and temperature

The table was made with `signoff sim signoff/complex_filter.toml gm_unit --corner tt,slow_cold,fast_hot --at temp=-40,27,85 -j 1`.

| Corner | vdd (V) | Temp (C) | trip_v | gm_uS | gout_uS | gcm_uS | idd_uA | gm_per_i | noise_nv |
|---|---|---|---|---|---|---|---|---|---|
| tt | 3.3 | -40 | 1.222 | 11.08 | 0.0096 | 50.8 | 18.61 | 0.595 | 47.3 |
| tt | 3.3 | 27 | 1.189 | 8.84 | 0.0105 | 40.0 | 15.81 | 0.559 | 60.6 |
| tt | 3.3 | 85 | 1.164 | 7.36 | 0.0119 | 33.1 | 14.05 | 0.524 | 73.0 |
| slow_cold | 3.135 | -40 | 1.197 | 8.99 | 0.0063 | 41.4 | 13.34 | 0.674 | 52.5 |
| slow_cold | 3.135 | 27 | 1.162 | 7.29 | 0.0068 | 33.0 | 11.58 | 0.629 | 66.8 |
| slow_cold | 3.135 | 85 | 1.136 | 6.14 | 0.0079 | 27.6 | 10.48 | 0.585 | 80.0 |
| fast_hot | 3.465 | -40 | 1.241 | 13.35 | 0.0140 | 61.0 | 24.97 | 0.535 | 43.0 |
| fast_hot | 3.465 | 27 | 1.209 | 10.53 | 0.0155 | 47.5 | 20.90 | 0.504 | 55.5 |
| fast_hot | 3.465 | 85 | 1.186 | 8.69 | 0.0175 | 39.0 | 18.31 | 0.475 | 67.2 |

At the three corners at their own temperatures, gm stays between 8.69 and 8.99 uS, because the slow process and the cold temperature offset each other.
Over all nine points gm spans 6.14 to 13.35 uS, a factor of 2.2. The specification checks tuning at -40, 27 and 85 C at every corner, so the capacitor tuning must cover that whole factor.
Temperature alone moves gm by a factor of about 1.5 from -40 to 85 C at each corner.
The trip point stays between 1.14 and 1.24 V.

gout is positive at every point and at most 0.2 % of gm, so the unit's own DC gain, gm over gout, is above 500.
The common-mode conductance is about 4.5 times gm at every point.

## Sizing comparison

This comparison was made on the first cut of the unit (signal nmos 1.0 um, pmos 0.5 um, common-mode inverters 0.65 of it), before the common-mode ratio was lowered to 0.55.

The sizings below are scratch copies of the unit with other widths. Every device stays 5 um long.
As in the unit, the diode nmos is 0.65 and the cross-pair nmos 0.66 of the signal nmos width, and both pmos are 0.66 of the signal pmos width.
Sizing (a) is the unit itself.
The table was made at tt and 27 C with `signoff sim` on scratch copies of benches/gm_unit.sp in which only the cell name was replaced; those copies are not kept.
The last column scales noise_nv to the same 15 uA supply current, as noise_nv times the square root of idd_uA over 15, which is how the density would move if all widths were scaled to that current.

| Sizing | Signal nmos / pmos W (um) | trip_v | gm_uS | gout_uS | idd_uA | gm_per_i | noise_nv | noise_nv at 15 uA |
|---|---|---|---|---|---|---|---|---|
| (a) unit | 1.0 / 0.5 | 1.193 | 7.59 | 0.0075 | 14.98 | 0.507 | 68.5 | 68.4 |
| (b) equal widths | 0.5 / 0.5 | 1.328 | 5.40 | 0.0380 | 12.46 | 0.433 | 85.0 | 77.4 |
| (c) nmos 4x pmos | 2.0 / 0.5 | 1.053 | 10.66 | -0.0130 | 17.80 | 0.599 | 56.7 | 61.7 |
| (d) unit, widths doubled | 2.0 / 1.0 | 1.171 | 14.89 | -0.0145 | 28.32 | 0.526 | 48.4 | 66.5 |
| (e) pmos 3.5x nmos | 0.5 / 1.75 | 1.610 | 9.80 | 0.0548 | 24.19 | 0.405 | 63.5 | 80.7 |

gm per current rises as the nmos gets wider against the pmos, because the trip point falls and the devices run at a lower overdrive.
At 5 um length the hv pmos is weak, so equal widths give a trip point of 1.33 V, not mid-supply.
A trip point near 1.6 V needs the pmos about 3.5 times as wide as the nmos (e), and it costs 20 % of gm per current and 18 % more noise at equal current against the unit.
Sizing (c) gives 18 % more gm per current and 10 % less noise at equal current, at a trip point of 1.05 V.
Doubling every width (d) nearly doubles gm and current and lowers the noise by the square root of two.
Its gm per current is 4 % higher and its trip point 22 mV lower than in (a), which points to width-dependent thresholds in the narrow devices of (a). This was not investigated further.

With the diode and cross pair ratios of the unit, gout turns negative in (c) and (d), where the cross pair slightly outweighs the diodes.
The magnitude is under 0.15 % of gm, but if you adopt one of those sizings, trim the cross pair so that gout is positive at every corner.
Only the unit itself has been run at the other corners and temperatures.
