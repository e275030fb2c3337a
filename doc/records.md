# Model records

These records drive the real-number model of the filter (model/complex_filter.sv in the testbench model/bench.sv, run in Icarus Verilog at a 1 ns step) at each corner with the block parameters, bank code and vctrl that the model bench found there.
The model bench fits the block parameters from transistor runs at the corner and tunes the transistor filter, and the model then runs at the same code and vctrl.
Tone levels are differential peak values per tone. A positive frequency is a signal-side tone (Q lags I by 90 degrees) and a negative one an image-side tone.

## Running the records

The records sit outside CI. You make them with `make records` from the project's root, with PDK_ROOT set as for the other targets.
It first makes each signoff run that is missing or older than its bench, the model or the extracted core, and leaves a stamp build/records/NAME.done beside the run's folder with the command and its finishing time. Delete a stamp to make that run again.
With `make -j3 records` three signoff runs go at once, and the imbalance run, which shares three cores among its eight samples, waits for the others.
Then benches/model_records.tcl drives the model, three runs at a time, and rewrites this file. Its tone files, outputs and logs are in build/records/model_runs.
Every figure below comes from the runs in the next table.

| Command | Finished |
| --- | --- |
| `signoff sim signoff/complex_filter.toml model --corner tt --out build/records/model.tt -j 1` | 2026-12-23 06:02 UTC |
| `signoff sim signoff/complex_filter.toml im3 --corner tt --out build/records/im3.tt -j 1` | 2026-12-23 04:34 UTC |
| `signoff sim signoff/complex_filter.toml model --corner slow_cold --out build/records/model.slow_cold -j 1` | 2026-12-23 06:02 UTC |
| `signoff sim signoff/complex_filter.toml im3 --corner slow_cold --out build/records/im3.slow_cold -j 1` | 2026-12-23 04:34 UTC |
| `signoff sim signoff/complex_filter.toml model --corner fast_hot --out build/records/model.fast_hot -j 1` | 2026-12-23 06:01 UTC |
| `signoff sim signoff/complex_filter.toml im3 --corner fast_hot --out build/records/im3.fast_hot -j 1` | 2026-12-23 04:34 UTC |
| `signoff sim build/records.toml imbalance --corner slow_cold --samples 8 --out build/records/imbalance.slow_cold -j 3` | 2026-12-23 04:49 UTC |
| `tclsh benches/model_records.tcl build/records doc/records.md`, the model runs | 2026-12-23 06:02 UTC to 2026-12-23 06:18 UTC |

The filter runs of these benches use the extracted first biquad. The imbalance bench (benches/imbalance.tcl) tunes the filter, runs the response bench's sweep and prints rejection_db and the I to Q imbalance at 2.5 MHz, for the same eight fixed-seed mismatch samples as the image rejection row.

| Corner | vdd (V) | Code | vctrl (V) | Model gain (dB) | Transistor gain (dB) | Gain change at half step (dB) | Code, im3 run | vctrl, im3 run (V) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 3.300 | 1 | 1.3725 | 11.03 | 10.99 | 0.000058 | 1 | 1.3725 |
| slow_cold | 3.135 | 1 | 1.4043 | 11.15 | 11.11 | 0.000069 | 1 | 1.4043 |
| fast_hot | 3.465 | 1 | 1.3526 | 10.85 | 10.81 | 0.000044 | 1 | 1.3526 |

Gain is the worse of the I and Q gains at 2.5 MHz, as the model bench prints it. The model bench runs the model again at a 0.5 ns step and prints the change of its gain, which is the step-halving record. The im3 bench tunes the transistors again, and its code and vctrl are given beside.

## IM3 against tone amplitude

Two signal-side tones at 2.2 and 2.8 MHz of equal level drive the model for 24.1 us at each corner.
IM3 is read by measure::im3_dbc over 4 to 14 us, as benches/im3.tcl reads the transistors. It is the largest of the products at 1.6 and 3.4 MHz on the I and Q outputs against the tone beside each, in dBc.
The same runs are read again over 14 to 24 us, where less of the start-up transient remains. At the lowest levels that transient mixes with the products in the first window, so the two readings part there.

| Tone (mV) | IM3 tt, 4 to 14 us (dBc) | IM3 tt, 14 to 24 us (dBc) | IM3 slow_cold, 4 to 14 us (dBc) | IM3 slow_cold, 14 to 24 us (dBc) | IM3 fast_hot, 4 to 14 us (dBc) | IM3 fast_hot, 14 to 24 us (dBc) |
| --- | --- | --- | --- | --- | --- | --- |
| 5 | -67.10 | -66.54 | -62.10 | -61.77 | -71.73 | -70.83 |
| 10 | -54.65 | -54.51 | -49.83 | -49.75 | -59.02 | -58.80 |
| 15 | -47.55 | -47.49 | -42.77 | -42.73 | -51.87 | -51.77 |
| 20 | -42.56 | -42.52 | -37.80 | -37.78 | -46.85 | -46.79 |
| 30 | -35.57 | -35.56 | -30.86 | -30.85 | -39.83 | -39.81 |
| 40 | -30.68 | -30.67 | -26.02 | -26.01 | -34.90 | -34.89 |
| 50 | -26.93 | -26.92 | -22.33 | -22.32 | -31.12 | -31.11 |
| 60 | -23.92 | -23.91 | -19.37 | -19.36 | -28.06 | -28.05 |

IIP3 is the tone level at which a line of slope 2 through the slope-2 part reaches 0 dBc, in mV differential peak per tone. The slope-2 part is the first run of at least three neighbouring levels whose IM3 rises by 2 +/- 0.2 dB per dB of tone, and the line is placed by the mean of those points. The fitted slope over the same points is given as a check.
The transistor IM3 comes from the im3 bench at 15 mV, read over 4 to 14 us, and the difference is the model's figure in the same window less the transistor's.

| Corner | IIP3, 4 to 14 us (mV) | Points used, 4 to 14 us (mV) | Fitted slope, 4 to 14 us | IIP3, 14 to 24 us (mV) | Points used, 14 to 24 us (mV) | Fitted slope, 14 to 24 us | Model IM3 at 15 mV (dBc) | Transistor IM3 at 15 mV (dBc) | Difference (dB) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 234.2 | 5, 10, 15, 20, 30, 40, 50, 60 | 2.00 | 232.8 | 5, 10, 15, 20, 30, 40, 50, 60 | 1.98 | -47.55 | -45.44 | -2.11 |
| slow_cold | 178.3 | 5, 10, 15, 20, 30, 40, 50, 60 | 1.98 | 177.7 | 5, 10, 15, 20, 30, 40, 50, 60 | 1.97 | -42.77 | -42.37 | -0.40 |
| fast_hot | 300.0 | 5, 10, 15, 20, 30, 40, 50, 60 | 2.02 | 297.1 | 5, 10, 15, 20, 30, 40, 50, 60 | 1.98 | -51.87 | -48.64 | -3.22 |

At 15 mV the model's IM3 differs from the transistors' by -3.2 to -0.4 dB over the corners.
Most of the model's IM3 comes from the unit's common-mode terms (doc/model.md). Its capacitor units depend on vctrl and vdd alone and its output conductance is linear, so it leaves out any distortion from signal-dependent capacitance or output conductance.
The columns amplitude_mv and im3_dbc (read over 4 to 14 us) of each corner are in build/records/im3.CORNER.dat for plotting.

## Centre frequency sensitivity

The response comes from one run with 137 signal-side tones of 0.3 mV each at once, with Schroeder phases to keep the peak low. The tones lie on a 20 kHz grid from 0.80 to 1.80 MHz and from 3.20 to 4.40 MHz, where the -3 dB frequencies fall, and on a coarser grid from 0.20 to 8.00 MHz elsewhere.
Each tone is read by measure::complex_amplitude over 6 to 56 us, which holds whole periods of every tone. The centre is the mean of the two -3 dB frequencies of the signal-side response, taken by measure::centre.
The shift per mV is the change of the centre between vctrl (or vdd) moved by +20 mV and by -20 mV, divided by 40 mV. A run stops with an error if a -3 dB frequency falls outside the fine grid.

| Corner | Centre (MHz) | Lower -3 dB (MHz) | Upper -3 dB (MHz) | Centre, vctrl -20 mV (MHz) | Centre, vctrl +20 mV (MHz) | Shift per mV of vctrl (Hz/mV) | Centre, vdd -20 mV (MHz) | Centre, vdd +20 mV (MHz) | Shift per mV of vdd (Hz/mV) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 2.5113 | 1.0246 | 3.9981 | 2.4988 | 2.5239 | +626.6 | 2.4900 | 2.5325 | +1062.9 |
| slow_cold | 2.5123 | 1.0250 | 3.9997 | 2.4995 | 2.5254 | +647.9 | 2.4843 | 2.5401 | +1395.4 |
| fast_hot | 2.5117 | 1.0273 | 3.9962 | 2.4991 | 2.5244 | +632.2 | 2.4947 | 2.5285 | +846.1 |

For the ripple record a 2.50 MHz tone of 5 mV drives the model while a 100 kHz sine of 10 mV peak rides on vctrl or, in a separate run, on vdd. The sideband level is the output tone at 2.40 MHz or 2.60 MHz against the tone at 2.50 MHz, read by measure::complex_amplitude over 6 to 26 us. The run without ripple shows the floor of the measurement.

| Corner | Ripple on | Sideband at 2.40 MHz (dBc) | Sideband at 2.60 MHz (dBc) |
| --- | --- | --- | --- |
| tt | none | -133.7 | -132.6 |
| tt | vctrl | -43.5 | -43.1 |
| tt | vdd | -38.5 | -38.3 |
| slow_cold | none | -133.8 | -132.7 |
| slow_cold | vctrl | -43.2 | -42.8 |
| slow_cold | vdd | -36.2 | -36.0 |
| fast_hot | none | -134.0 | -132.8 |
| fast_hot | vctrl | -43.4 | -43.0 |
| fast_hot | vdd | -40.5 | -40.3 |

## Blocker SFDR

A wanted tone at +2.00 MHz of 5 mV and one blocker at a time drive the model. The wanted tone sits away from +2.5 MHz, where the image of the -2.5 MHz blocker lands.
With the image blocker the model carries an I to Q imbalance at its Q input, taken from the worst transistor sample of the imbalance bench as described next.

### Imbalance of the worst sample

The imbalance bench gives three figures for each transistor sample at slow_cold.
Rejection is the worse over the I and Q outputs of the 2.5 MHz output tone for a signal-side input against that for an image-side input of the same level, as rejection_db of the response bench defines it.
The output imbalance comes from the ratio HQplus / (-j HIplus) at 2.5 MHz, which is (1 + gain error) exp(j phase), with the gain error in percent and the phase in degrees.
The leak-matched imbalance is the imbalance at the filter input, in the same form, that puts the same share of a -2.5 MHz tone onto the +2.5 MHz output as the sample does. That share is the leak, in dB.
The model's +iq_phase_deg delays Q and so turns the ratio by minus its value, so the script passes the negated phase and the model's Q input carries the ratio as given.

| Sample | Rejection (dB) | Output gain error (%) | Output phase (deg) | Leak (dB) | Leak-matched gain error (%) | Leak-matched phase (deg) |
| --- | --- | --- | --- | --- | --- | --- |
| 1 | 37.75 | -0.055 | +0.008 | -39.16 | +2.018 | +0.532 |
| 2 | 45.80 | +0.258 | -0.120 | -49.21 | -0.480 | -0.285 |
| 3 | 32.84 | +0.148 | -0.043 | -33.59 | +3.902 | +0.971 |
| 4 | 47.15 | +0.058 | +0.060 | -51.39 | -0.064 | -0.306 |
| 5 | 40.07 | +0.066 | +0.180 | -41.70 | -1.331 | -0.546 |
| 6 | 44.84 | -0.467 | -0.129 | -49.48 | +0.645 | +0.110 |
| 7 | 33.33 | -0.234 | +0.041 | -34.22 | -3.635 | -0.684 |
| 8 | 46.72 | +0.819 | -0.010 | -54.55 | +0.342 | -0.089 |

Sample 3 has the lowest rejection. The model's rejection is read at slow_cold with a tone of 5 mV by measure::tone_amplitude over 6 to 26 us.

| At slow_cold | Rejection (dB) |
| --- | --- |
| transistors, sample 3 | 32.84 |
| model with the output imbalance | 48.40 |
| model with the leak-matched imbalance | 32.81 |
| model without imbalance | 50.53 |

### SFDR

SFDR is the wanted output tone against the largest other line on the signal side from 1.30 to 3.70 MHz, in dB. The lines are read by measure::complex_amplitude on a 50 kHz grid over 6 to 26 us, a window that holds whole periods of every tone and product.
Every intermodulation product lies on the grid of the largest common divisor of the two tone frequencies. A largest line off that grid is marked floor, because it is the floor of the measurement, and the SFDR beside it is a lower bound.
The image blocker runs once with each imbalance of sample 3, at every corner. The other blockers run without imbalance.

| Blocker (MHz) | Imbalance | Blocker (mV) | SFDR tt (dB) | Largest line tt (MHz) | SFDR slow_cold (dB) | Largest line slow_cold (MHz) | SFDR fast_hot (dB) | Largest line fast_hot (MHz) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| -2.5 | output | 5 | 59.2 | 2.50 | 59.3 | 2.50 | 59.2 | 2.50 |
| -2.5 | output | 15 | 49.7 | 2.50 | 49.7 | 2.50 | 49.6 | 2.50 |
| -2.5 | output | 50 | 39.2 | 2.50 | 39.2 | 2.50 | 39.2 | 2.50 |
| -2.5 | leak-matched | 5 | 33.5 | 2.50 | 33.5 | 2.50 | 33.5 | 2.50 |
| -2.5 | leak-matched | 15 | 24.0 | 2.50 | 24.0 | 2.50 | 23.9 | 2.50 |
| -2.5 | leak-matched | 50 | 13.5 | 2.50 | 13.6 | 2.50 | 13.5 | 2.50 |
| +7.5 | none | 5 | 128.5 | 3.70 (floor) | 128.7 | 3.70 (floor) | 128.8 | 3.70 (floor) |
| +7.5 | none | 15 | 126.6 | 3.70 (floor) | 126.7 | 3.70 (floor) | 126.8 | 3.70 (floor) |
| +7.5 | none | 50 | 109.9 | 3.70 (floor) | 110.0 | 3.70 (floor) | 110.1 | 3.70 (floor) |
| -7.5 | none | 5 | 89.9 | 3.50 | 84.4 | 3.50 | 94.8 | 3.50 |
| -7.5 | none | 15 | 80.3 | 3.50 | 74.8 | 3.50 | 85.2 | 3.50 |
| -7.5 | none | 50 | 69.8 | 3.50 | 64.4 | 3.50 | 74.7 | 3.50 |

## Against the specification

Two rows of the specification bear on these records, IM3 of at most -35 dBc with two 15 mV tones and image rejection of at least 30 dB under mismatch. They are judged on the transistors, and the table below only compares the model's figures with them.

| Figure | Limit | Value | Result |
| --- | --- | --- | --- |
| model IM3 at 15 mV, tt | -35 dBc max | -47.55 | met |
| model IM3 at 15 mV, slow_cold | -35 dBc max | -42.77 | met |
| model IM3 at 15 mV, fast_hot | -35 dBc max | -51.87 | met |
| model rejection with the output imbalance, slow_cold | 30 dB min | 48.40 | met |
| model rejection with the leak-matched imbalance, slow_cold | 30 dB min | 32.81 | met |
