# Model records

These records drive the real-number model of the filter (model/complex_filter.sv in the testbench model/bench.sv, run in Icarus Verilog at a 1 ns step) at each corner with the block parameters, bank code and vctrl that the model bench found there.
The model bench fits the block parameters from transistor runs at the corner and tunes the transistor filter, and the model then runs at the same code and vctrl.
Tone levels are differential peak values per tone. A positive frequency is a signal-side tone (Q lags I by 90 degrees) and a negative one an image-side tone.

## Running the records

The records sit outside CI. You make them with `make records` from the project's root, with PDK_ROOT set as for the other targets.
It first makes each signoff run that is missing or older than its bench, the model or the extracted core, and leaves a stamp build/records/NAME.done beside the run's folder with the command and its finishing time. Delete a stamp to make that run again.
With `make -j2 records` two signoff runs go at once. The imbalance run and the transistor samples of the Monte Carlo share two cores among their eight samples each.
The Monte Carlo of the model (`make monte-carlo`, benches/model_monte_carlo.tcl) runs before, from the model bench's run at tt, a block spread run and the transistor samples of the response bench. Its tone files, mismatch files, outputs and logs are in build/records/monte_carlo.tt.
Then benches/model_records.tcl drives the model, two runs at a time, and rewrites this file. Its tone files, outputs and logs are in build/records/model_runs. To rewrite this file from the last model runs without running them again, give the script -reuse after its two arguments.
Every figure below comes from the runs in the next table.

| Command | Finished |
| --- | --- |
| `signoff sim signoff/complex_filter.toml model --corner tt --out build/records/model.tt -j 1` | 2026-12-23 19:50 UTC |
| `signoff sim signoff/complex_filter.toml im3 --corner tt --out build/records/im3.tt -j 1` | 2026-12-23 19:56 UTC |
| `signoff sim signoff/complex_filter.toml model --corner slow_cold --out build/records/model.slow_cold -j 1` | 2026-12-23 19:52 UTC |
| `signoff sim signoff/complex_filter.toml im3 --corner slow_cold --out build/records/im3.slow_cold -j 1` | 2026-12-23 19:57 UTC |
| `signoff sim signoff/complex_filter.toml model --corner fast_hot --out build/records/model.fast_hot -j 1` | 2026-12-23 19:53 UTC |
| `signoff sim signoff/complex_filter.toml im3 --corner fast_hot --out build/records/im3.fast_hot -j 1` | 2026-12-23 20:00 UTC |
| `signoff sim build/records.toml imbalance --corner slow_cold --samples 8 --out build/records/imbalance.slow_cold -j 2` | 2026-12-23 20:02 UTC |
| `signoff sim build/records.toml model_blocks --corner tt --samples 100 --out build/records/blocks.tt -j 1` | 2026-12-23 19:50 UTC |
| `signoff sim signoff/complex_filter.toml response --corner tt --samples 8 --out build/records/response.tt -j 2` | 2026-12-23 20:20 UTC |
| `tclsh benches/model_monte_carlo.tcl build/records tt build/records/monte_carlo.tt.txt`, the Monte Carlo model runs | 2026-12-23 20:20 UTC to 2026-12-23 20:40 UTC |
| `tclsh benches/model_records.tcl build/records doc/records.md`, the model runs | 2026-12-23 21:08 UTC to 2026-12-23 21:35 UTC |

The filter runs of these benches use the extracted first biquad. The imbalance bench (benches/imbalance.tcl) tunes the filter, runs the response bench's sweep and prints rejection_db and the I to Q imbalance at 2.5 MHz, for the same eight fixed-seed mismatch samples as the image rejection row.

| Corner | vdd (V) | Code | vctrl (V) | Model gain (dB) | Transistor gain (dB) | Largest change at half step (dB) | Code, im3 run | vctrl, im3 run (V) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 3.300 | 2 | 2.1217 | 10.34 | 10.28 | 0.005165 | 2 | 2.1217 |
| slow_cold | 3.135 | 1 | 1.2426 | 10.47 | 10.42 | 0.004381 | 1 | 1.2426 |
| fast_hot | 3.465 | 2 | 1.9872 | 10.16 | 10.11 | 0.006096 | 2 | 1.9872 |

Gain is the worse of the I and Q gains at 2.5 MHz, as the model bench prints it. The model bench runs the gain at 2.5 and 7.5 MHz and IM3 with two 15 mV tones again at a 0.5 ns step, and prints the largest change of the three as step_change_db, which is the step-halving record. The im3 bench tunes the transistors again, and its code and vctrl are given beside.

## IM3 against tone amplitude

Two signal-side tones at 2.2 and 2.8 MHz of equal level drive the model for 24.1 us at each corner.
IM3 is read by measure::im3_dbc over 4 to 14 us, as benches/im3.tcl reads the transistors. It is the largest of the products at 1.6 and 3.4 MHz on the I and Q outputs against the tone beside each, in dBc.
The same runs are read again over 14 to 24 us, where less of the start-up transient remains. At the lowest levels that transient mixes with the products in the first window, so the two readings part there.

| Tone (mV) | IM3 tt, 4 to 14 us (dBc) | IM3 tt, 14 to 24 us (dBc) | IM3 slow_cold, 4 to 14 us (dBc) | IM3 slow_cold, 14 to 24 us (dBc) | IM3 fast_hot, 4 to 14 us (dBc) | IM3 fast_hot, 14 to 24 us (dBc) |
| --- | --- | --- | --- | --- | --- | --- |
| 5 | -71.21 | -70.54 | -65.69 | -65.47 | -74.96 | -74.01 |
| 10 | -58.71 | -58.54 | -53.56 | -53.51 | -62.22 | -61.99 |
| 15 | -51.65 | -51.58 | -46.62 | -46.60 | -55.07 | -54.97 |
| 20 | -46.72 | -46.69 | -41.81 | -41.79 | -50.07 | -50.01 |
| 30 | -39.96 | -39.95 | -35.33 | -35.32 | -43.10 | -43.07 |
| 40 | -35.38 | -35.37 | -31.16 | -31.16 | -38.23 | -38.22 |
| 50 | -32.04 | -32.03 | -28.41 | -28.40 | -34.51 | -34.51 |
| 60 | -29.49 | -29.48 | -26.68 | -26.68 | -31.52 | -31.51 |

IIP3 is the tone level at which a line of slope 2 through the slope-2 part reaches 0 dBc, in mV differential peak per tone. The slope-2 part is the first run of at least three neighbouring levels whose IM3 rises by 2 +/- 0.2 dB per dB of tone, and the line is placed by the mean of those points. The fitted slope over the same points is given as a check.
The transistor IM3 comes from the im3 bench at 15 mV, read over 4 to 14 us, and the difference is the model's figure in the same window less the transistor's.

| Corner | IIP3, 4 to 14 us (mV) | Points used, 4 to 14 us (mV) | Fitted slope, 4 to 14 us | IIP3, 14 to 24 us (mV) | Points used, 14 to 24 us (mV) | Fitted slope, 14 to 24 us | Model IM3 at 15 mV (dBc) | Transistor IM3 at 15 mV (dBc) | Difference (dB) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 298.1 | 5, 10, 15, 20, 30, 40 | 1.99 | 295.3 | 5, 10, 15, 20, 30, 40 | 1.95 | -51.65 | -35.91 | -15.74 |
| slow_cold | 221.7 | 5, 10, 15, 20, 30 | 1.96 | 220.8 | 5, 10, 15, 20, 30 | 1.94 | -46.62 | -35.09 | -11.53 |
| fast_hot | 362.5 | 5, 10, 15, 20, 30, 40, 50, 60 | 2.01 | 358.9 | 5, 10, 15, 20, 30, 40, 50, 60 | 1.97 | -55.07 | -39.00 | -16.07 |

At 15 mV the model's IM3 differs from the transistors' by -16.1 to -11.5 dB over the corners.
Most of the model's IM3 comes from the unit's common-mode terms (doc/model.md). Its capacitor units depend on vctrl and vdd alone and its output conductance is linear, so it leaves out any distortion from signal-dependent capacitance or output conductance.
The columns amplitude_mv and im3_dbc (read over 4 to 14 us) of each corner are in build/records/im3.CORNER.dat for plotting.

## Centre frequency sensitivity

The response comes from one run with 137 signal-side tones of 0.3 mV each at once, with Schroeder phases to keep the peak low. The tones lie on a 20 kHz grid from 0.80 to 1.80 MHz and from 3.20 to 4.40 MHz, where the -3 dB frequencies fall, and on a coarser grid from 0.20 to 8.00 MHz elsewhere.
Each tone is read by measure::complex_amplitude over 6 to 56 us, which holds whole periods of every tone. The centre is the mean of the two -3 dB frequencies of the signal-side response, taken by measure::centre.
The shift per mV is the change of the centre between vctrl (or vdd) moved by +20 mV and by -20 mV, divided by 40 mV. A run stops with an error if a -3 dB frequency falls outside the fine grid.

| Corner | Centre (MHz) | Lower -3 dB (MHz) | Upper -3 dB (MHz) | Centre, vctrl -20 mV (MHz) | Centre, vctrl +20 mV (MHz) | Shift per mV of vctrl (Hz/mV) | Centre, vdd -20 mV (MHz) | Centre, vdd +20 mV (MHz) | Shift per mV of vdd (Hz/mV) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 2.5148 | 1.0651 | 3.9646 | 2.5099 | 2.5197 | +246.1 | 2.4913 | 2.5381 | +1169.4 |
| slow_cold | 2.5145 | 1.0461 | 3.9830 | 2.5034 | 2.5257 | +557.5 | 2.4859 | 2.5431 | +1430.0 |
| fast_hot | 2.5151 | 1.0646 | 3.9656 | 2.5080 | 2.5219 | +346.7 | 2.4965 | 2.5336 | +925.4 |

For the ripple record a 2.50 MHz tone of 5 mV drives the model while a 100 kHz sine of 10 mV peak rides on vctrl or, in a separate run, on vdd. The sideband level is the output tone at 2.40 MHz or 2.60 MHz against the tone at 2.50 MHz, read by measure::complex_amplitude over 6 to 26 us. The run without ripple shows the floor of the measurement.

| Corner | Ripple on | Sideband at 2.40 MHz (dBc) | Sideband at 2.60 MHz (dBc) |
| --- | --- | --- | --- |
| tt | none | -140.3 | -139.3 |
| tt | vctrl | -52.0 | -51.6 |
| tt | vdd | -38.0 | -37.7 |
| slow_cold | none | -143.4 | -142.6 |
| slow_cold | vctrl | -44.8 | -44.5 |
| slow_cold | vdd | -36.2 | -36.0 |
| fast_hot | none | -140.8 | -139.7 |
| fast_hot | vctrl | -48.8 | -48.5 |
| fast_hot | vdd | -40.0 | -39.8 |

## Blocker SFDR

A wanted tone at +2.00 MHz of 5 mV and one blocker at a time drive the model. The wanted tone sits away from +2.5 MHz, where the image of the -2.5 MHz blocker lands.
With the image blocker the model carries an I to Q imbalance at its Q input, taken from the worst transistor sample of the imbalance bench as described next.

### Imbalance of the worst sample

The imbalance bench gives three figures for each transistor sample at slow_cold.
Rejection is the worse over the I and Q outputs of the 2.5 MHz output tone for a signal-side input against that for an image-side input of the same level, as rejection_db of the response bench defines it.
The output imbalance comes from the ratio HQplus / (-j HIplus) at 2.5 MHz, which is (1 + gain error) exp(j phase), with the gain error in percent and the phase in degrees.
The leak-matched imbalance is the imbalance at the filter input, in the same form, that puts the same share of a -2.5 MHz tone onto the +2.5 MHz output as the sample does. That share is the leak, in dB.
The leak-matched imbalance is a calibrated impairment. It is solved from the sample's own leak at -2.5 MHz, so the model's rejection with it matches the sample's by construction, and it checks nothing about the model. It serves only to load the model with a realistic image for the SFDR runs. The Monte Carlo section below is the check of the model's image response.
The model's +iq_phase_deg delays Q and so turns the ratio by minus its value, so the script passes the negated phase and the model's Q input carries the ratio as given.

| Sample | Rejection (dB) | Output gain error (%) | Output phase (deg) | Leak (dB) | Leak-matched gain error (%) | Leak-matched phase (deg) |
| --- | --- | --- | --- | --- | --- | --- |
| 1 | 45.48 | +0.069 | -0.059 | -51.26 | +0.538 | +0.061 |
| 2 | 45.35 | +0.053 | -0.058 | -47.55 | -0.413 | -0.418 |
| 3 | 32.10 | -0.063 | +0.000 | -32.91 | +4.379 | +0.830 |
| 4 | 46.78 | +0.008 | +0.168 | -51.99 | -0.388 | -0.183 |
| 5 | 38.25 | -0.409 | +0.111 | -40.06 | +1.912 | +0.345 |
| 6 | 37.98 | -0.335 | -0.091 | -39.66 | +1.980 | +0.396 |
| 7 | 42.17 | +0.018 | +0.004 | -44.80 | -0.977 | -0.343 |
| 8 | 48.58 | +0.447 | +0.028 | -60.44 | +0.175 | -0.043 |

Sample 3 has the lowest rejection. The model's rejection is read at slow_cold with a tone of 5 mV by measure::tone_amplitude over 6 to 26 us.

| At slow_cold | Rejection (dB) |
| --- | --- |
| transistors, sample 3 | 32.10 |
| model with the output imbalance | 50.31 |
| model with the leak-matched imbalance (calibrated to this sample, no check) | 32.06 |
| model without imbalance | 50.72 |

### SFDR

SFDR is the wanted output tone against the largest other line on the signal side from 1.30 to 3.70 MHz, in dB. The lines are read by measure::complex_amplitude on a 50 kHz grid over 6 to 26 us, a window that holds whole periods of every tone and product.
Every intermodulation product lies on the grid of the largest common divisor of the two tone frequencies. A largest line off that grid is marked floor, because it is the floor of the measurement, and the SFDR beside it is a lower bound.
The image blocker runs once with each imbalance of sample 3, at every corner. The other blockers run without imbalance.

| Blocker (MHz) | Imbalance | Blocker (mV) | SFDR tt (dB) | Largest line tt (MHz) | SFDR slow_cold (dB) | Largest line slow_cold (MHz) | SFDR fast_hot (dB) | Largest line fast_hot (MHz) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| -2.5 | output | 5 | 71.6 | 2.50 | 70.9 | 3.00 | 71.6 | 2.50 |
| -2.5 | output | 15 | 54.8 | 3.00 | 51.8 | 3.00 | 58.0 | 3.00 |
| -2.5 | output | 50 | 33.9 | 3.00 | 30.9 | 3.00 | 37.1 | 3.00 |
| -2.5 | leak-matched, calibrated | 5 | 32.5 | 2.50 | 32.6 | 2.50 | 32.5 | 2.50 |
| -2.5 | leak-matched, calibrated | 15 | 23.0 | 2.50 | 23.1 | 2.50 | 23.0 | 2.50 |
| -2.5 | leak-matched, calibrated | 50 | 12.5 | 2.50 | 12.6 | 2.50 | 12.5 | 2.50 |
| +7.5 | none | 5 | 135.4 | 3.70 (floor) | 139.7 | 3.70 (floor) | 135.9 | 3.70 (floor) |
| +7.5 | none | 15 | 131.1 | 3.50 | 132.9 | 3.50 | 133.2 | 3.50 |
| +7.5 | none | 50 | 116.8 | 3.50 | 119.5 | 3.50 | 117.5 | 3.70 (floor) |
| -7.5 | none | 5 | 71.1 | 3.50 | 68.0 | 3.50 | 74.6 | 3.50 |
| -7.5 | none | 15 | 61.6 | 3.50 | 58.5 | 3.50 | 65.1 | 3.50 |
| -7.5 | none | 50 | 51.1 | 3.50 | 48.0 | 3.50 | 54.6 | 3.50 |

## Monte Carlo against the transistor samples

The model runs 100 mismatch samples at tt, each at the code 2 and vctrl 2.1217 V of the model bench's run there, and one run without mismatch.
Every array of gm units of each path draws its own relative gm error and its own output conductance per unit, and every capacitor array of each integrator (the fixed units, each bank group and the half unit) draws its own relative capacitance error. An array of n units draws sigma / sqrt(n), where sigma is the spread of one unit.
The sigmas come from 100 fixed-seed mismatch samples of the model's block deck (benches/model_blocks.tcl) at tt, as g1 of the transfer fit, gout at 2.5 MHz, and the capacitance of the unit and of the half unit at 2.5 MHz at the model's vctrl.
The draws come from Tcl's rand() with the fixed seed 1. The unit's offsets, its common-mode terms, the switches and the wiring are not drawn.

| Spread of one unit | Sigma |
| --- | --- |
| gm (g1) | 0.356 % |
| output conductance gout | 33.649 nS (mean 13.583 nS) |
| capacitor unit | 0.083 % |
| half unit | 0.092 % |

Each sample runs twice, once with 25 signal-side and once with 25 image-side complex tones of 0.1 mV on a 100 kHz grid from 1.30 to 3.70 MHz, with Schroeder phases. Each output tone is read over 6 to 16 us, which holds whole periods of every tone.
Rejection is defined as for rejection_db of the response bench, the worse of I and Q at 2.5 MHz. The image response at a frequency f is the output at f for an image-side tone at -f against the same output's signal-side gain at 2.5 MHz, the larger of I and Q.
The transistor samples are the 8 fixed-seed samples of the response bench at tt, the samples of the image rejection row, read from each sample's AC sweep in the same way. Each transistor sample tunes itself, while the model's samples keep the nominal tuning. The transistor record of 40 samples is the mismatch record in doc/design_notes.md (section Mismatch record, made by make mismatch), which gives its mean, sigma and worst only.

| Rejection at tt | Mean (dB) | Sigma (dB) | Worst (dB) | Below 30 dB |
| --- | --- | --- | --- | --- |
| model, 100 samples | 42.5 | 4.4 | 31.4 | 0 of 100 |
| model without mismatch | 50.7 |  |  |  |
| transistors without mismatch | 50.2 |  |  |  |
| transistors, 8 samples of the response bench | 42.8 | 5.4 | 32.8 | 0 of 8 |
| transistors, 40 samples of the mismatch record | 40.5 | 4.9 | 32.1 |  |

The response bench's own rejection_db of each transistor sample is given beside the value read here, as a check of the reading.

| Transistor sample | Rejection read here (dB) | rejection_db of the bench (dB) |
| --- | --- | --- |
| 1 | 46.52 | 46.52 |
| 2 | 44.39 | 44.39 |
| 3 | 32.84 | 32.84 |
| 4 | 48.65 | 48.65 |
| 5 | 38.95 | 38.95 |
| 6 | 40.27 | 40.27 |
| 7 | 42.20 | 42.20 |
| 8 | 48.76 | 48.76 |

| Image tone (MHz) | Model mean (dB) | Model sigma (dB) | Model largest (dB) | Model without mismatch (dB) | Transistors without mismatch (dB) | Transistor mean (dB) | Transistor sigma (dB) | Transistor largest (dB) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| -1.3 | -37.4 | 2.2 | -29.9 | -40.3 | -40.2 | -37.3 | 2.9 | -31.2 |
| -1.6 | -39.3 | 2.6 | -30.7 | -43.3 | -43.3 | -39.3 | 3.4 | -32.2 |
| -1.9 | -39.9 | 3.4 | -30.6 | -46.0 | -45.7 | -39.9 | 4.1 | -32.0 |
| -2.2 | -41.0 | 4.0 | -30.9 | -48.5 | -47.9 | -41.1 | 4.7 | -32.3 |
| -2.5 | -42.5 | 4.4 | -31.4 | -50.7 | -50.2 | -42.8 | 5.4 | -32.8 |
| -2.8 | -43.8 | 4.7 | -31.8 | -52.8 | -52.9 | -44.4 | 6.1 | -33.3 |
| -3.1 | -43.8 | 5.1 | -31.7 | -55.0 | -54.0 | -44.7 | 6.8 | -33.4 |
| -3.4 | -44.2 | 5.5 | -32.0 | -57.5 | -54.8 | -45.1 | 6.9 | -33.7 |
| -3.7 | -44.7 | 5.8 | -32.1 | -58.5 | -56.3 | -46.0 | 7.5 | -33.8 |

No parameter of the model was adjusted to any transistor figure of this section, and the sigmas come from the block runs alone, so every agreement below is a check.
Without mismatch the model's rejection is 50.7 dB against 50.2 dB on the transistors, and its image response lies within 0.6 dB of theirs from -1.30 to -3.00 MHz. Beyond -3.00 MHz, where the transistors' image lies 54 dB or more below the signal, the two part by up to 2.7 dB, the model's image being the lower.
Under mismatch the model's mean rejection is 42.5 dB, +2.0 dB from the 40.5 dB of the 40-sample record and -0.4 dB from the 42.8 dB of the 8 response samples. Its sigma is 4.4 dB against 4.9 dB, and the worst of its 100 samples is 31.4 dB against 32.1 dB, the worst of the record's 40.
The rejection at -2.5 MHz under mismatch does not agree with the transistors within 1 dB in mean and 30 % in sigma.
Over the image band the model's mean image response lies within 1.4 dB of the mean of the 8 response samples. Its sigma is narrower at 25 of the 25 frequencies, by up to 1.7 dB. A sigma from 8 samples is itself uncertain by about 27 %, so that difference is only partly resolved, and it stays open until the transistors' image response is recorded over more samples.
At -2.5 MHz the sigma of the 8 samples is 5.4 dB against 4.9 dB in the 40-sample record, so the few samples read wider there than the larger set.

## Against the specification

Two rows of the specification bear on these records, IM3 of at most -35 dBc with two 15 mV tones and image rejection of at least 30 dB under mismatch. They are judged on the transistors, and the table below only compares the model's figures with them. The run with the leak-matched imbalance is calibrated to the transistors' rejection, so it is left out.

| Figure | Limit | Value | Result |
| --- | --- | --- | --- |
| model IM3 at 15 mV, tt | -35 dBc max | -51.65 | met |
| model IM3 at 15 mV, slow_cold | -35 dBc max | -46.62 | met |
| model IM3 at 15 mV, fast_hot | -35 dBc max | -55.07 | met |
| model rejection with the output imbalance, slow_cold | 30 dB min | 50.31 | met |
