# Model records

These records drive the real-number model of the filter (model/complex_filter.sv in the testbench model/bench.sv, run in Icarus Verilog at a 1 ns step) at each corner with the block parameters, bank code and vctrl that the model bench found there.
The model bench fits the block parameters from transistor runs at the corner and tunes the transistor filter, and the model then runs at the same code and vctrl.
Tone levels are differential peak values per tone. A positive frequency is a signal-side tone (Q lags I by 90 degrees) and a negative one an image-side tone.

## Running the records

The records sit outside CI. You make them with `make records` from the project's root, with PDK_ROOT set as for the other targets.
It first makes each signoff run that is missing or older than its bench, the model or the extracted core, and leaves a stamp build/records/NAME.done beside the run's folder with the command and its finishing time. Delete a stamp to make that run again.
With `make -j2 records` two signoff runs go at once. The imbalance run and the transistor samples of the Monte Carlo share two cores among their eight samples each.
The Monte Carlo of the model (`make monte-carlo`, benches/model_monte_carlo.tcl) runs before, from the model bench's run at tt, a block spread run and the transistor samples of the response bench. Its tone files, mismatch files, outputs and logs are in build/records/monte_carlo.tt.
Then benches/model_records.tcl drives the model, two runs at a time, and prints every table of this document to its log and into build/records/tables.md, each under the name given below. Its tone files, outputs and logs are in build/records/model_runs. To print the tables again from the last model runs without running them, give the script -reuse after its two arguments.
The tables below are copied by hand from that file, and the text around them is kept by hand.
Each section names the procedures of benches/model_records.tcl that make its runs (the jobs) and its tables.
Every figure below comes from the runs of the first table (table runs).

| Command | Finished |
| --- | --- |
| `signoff sim signoff/complex_filter.toml model --corner tt --out build/records/model.tt -j 1` | 2026-12-24 06:39 UTC |
| `signoff sim signoff/complex_filter.toml im3 --corner tt --out build/records/im3.tt -j 1` | 2026-12-24 07:04 UTC |
| `signoff sim signoff/complex_filter.toml model --corner slow_cold --out build/records/model.slow_cold -j 1` | 2026-12-24 06:39 UTC |
| `signoff sim signoff/complex_filter.toml im3 --corner slow_cold --out build/records/im3.slow_cold -j 1` | 2026-12-24 06:50 UTC |
| `signoff sim signoff/complex_filter.toml model --corner fast_hot --out build/records/model.fast_hot -j 1` | 2026-12-24 06:41 UTC |
| `signoff sim signoff/complex_filter.toml im3 --corner fast_hot --out build/records/im3.fast_hot -j 1` | 2026-12-24 07:05 UTC |
| `signoff sim build/records.toml imbalance --corner slow_cold --samples 8 --out build/records/imbalance.slow_cold -j 2` | 2026-12-24 07:07 UTC |
| `signoff sim build/records.toml model_split --corner tt --out build/records/model_split.tt -j 1` | 2026-12-24 07:10 UTC |
| `signoff sim build/records.toml model_blocks --corner tt --samples 100 --out build/records/blocks.tt -j 1` | 2026-12-24 07:15 UTC |
| `signoff sim signoff/complex_filter.toml response --corner tt --samples 8 --out build/records/response.tt -j 2` | 2026-12-24 07:06 UTC |
| `tclsh benches/model_monte_carlo.tcl build/records tt build/records/monte_carlo.tt.txt`, the Monte Carlo model runs | 2026-12-24 07:15 UTC to 2026-12-24 07:40 UTC |
| `tclsh benches/model_records.tcl build/records build/records/tables.md`, the model runs | 2026-12-24 07:40 UTC to 2026-12-24 08:08 UTC |

These runs were made on the design that tunes at the lowest code reaching 2.5 MHz (doc/design_notes.md, section IM3 at cold), so every corner tunes at code 1.
They replace records made while the preamp's outputs still carried the pole capacitors of the third IM3 attempt, since withdrawn.
The filter runs of these benches use the extracted first biquad. The imbalance bench (benches/imbalance.tcl) tunes the filter, runs the response bench's sweep and prints rejection_db and the I to Q imbalance at 2.5 MHz, for the same eight fixed-seed mismatch samples as the image rejection row.
The next table (table settings, records::runs_table) gives each corner's supply, code and vctrl as the model bench found them, with its gain, the transistors' gain and the step-halving record.

| Corner | vdd (V) | Code | vctrl (V) | Model gain (dB) | Transistor gain (dB) | Largest change at half step (dB) | Code, im3 run | vctrl, im3 run (V) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 3.300 | 1 | 1.1972 | 10.35 | 10.30 | 0.011589 | 1 | 1.1972 |
| slow_cold | 3.135 | 1 | 1.2407 | 10.47 | 10.42 | 0.011107 | 1 | 1.2407 |
| fast_hot | 3.465 | 1 | 1.1633 | 10.18 | 10.13 | 0.013744 | 1 | 1.1633 |

Gain is the worse of the I and Q gains at 2.5 MHz, as the model bench prints it. The model bench runs the gain at 2.5 and 7.5 MHz and IM3 with two 15 mV tones again at a 0.5 ns step, and prints the largest change of the three as step_change_db, which is the step-halving record. The im3 bench tunes the transistors again, and its code and vctrl are given beside.

## IM3 against tone amplitude

Jobs records::im3_jobs, tables im3 and iip3 (records::im3_tables).
Two signal-side tones at 2.2 and 2.8 MHz of equal level drive the model for 24.1 us at each corner.
IM3 is read by measure::im3_dbc over 4 to 14 us, as benches/im3.tcl reads the transistors. It is the largest of the products at 1.6 and 3.4 MHz on the I and Q outputs against the tone beside each, in dBc.
The same runs are read again over 14 to 24 us, where less of the start-up transient remains. At the lowest levels that transient mixes with the products in the first window, so the two readings part there.

| Tone (mV) | IM3 tt, 4 to 14 us (dBc) | IM3 tt, 14 to 24 us (dBc) | IM3 slow_cold, 4 to 14 us (dBc) | IM3 slow_cold, 14 to 24 us (dBc) | IM3 fast_hot, 4 to 14 us (dBc) | IM3 fast_hot, 14 to 24 us (dBc) |
| --- | --- | --- | --- | --- | --- | --- |
| 5 | -56.95 | -57.03 | -53.78 | -53.83 | -60.54 | -60.66 |
| 10 | -44.96 | -44.98 | -41.76 | -41.77 | -48.59 | -48.62 |
| 15 | -37.92 | -37.93 | -34.70 | -34.71 | -41.57 | -41.58 |
| 20 | -32.91 | -32.92 | -29.69 | -29.69 | -36.59 | -36.59 |
| 30 | -25.86 | -25.86 | -22.62 | -22.62 | -29.58 | -29.58 |
| 40 | -20.89 | -20.89 | -17.65 | -17.65 | -24.65 | -24.65 |
| 50 | -17.11 | -17.11 | -13.94 | -13.94 | -20.89 | -20.89 |
| 60 | -14.17 | -14.18 | -11.17 | -11.17 | -17.93 | -17.93 |

IIP3 is the tone level at which a line of slope 2 through the slope-2 part reaches 0 dBc, in mV differential peak per tone. The slope-2 part is the first run of at least three neighbouring levels whose IM3 rises by 2 +/- 0.2 dB per dB of tone, and the line is placed by the mean of those points. The fitted slope over the same points is given as a check.
The transistor IM3 comes from the im3 bench at 15 mV, read over 4 to 14 us, and the difference is the model's figure in the same window less the transistor's.

| Corner | IIP3, 4 to 14 us (mV) | Points used, 4 to 14 us (mV) | Fitted slope, 4 to 14 us | IIP3, 14 to 24 us (mV) | Points used, 14 to 24 us (mV) | Fitted slope, 14 to 24 us | Model IM3 at 15 mV (dBc) | Transistor IM3 at 15 mV (dBc) | Difference (dB) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 133.4 | 5, 10, 15, 20, 30, 40, 50, 60 | 1.99 | 133.5 | 5, 10, 15, 20, 30, 40, 50, 60 | 1.99 | -37.92 | -38.29 | +0.37 |
| slow_cold | 110.7 | 5, 10, 15, 20, 30, 40, 50 | 2.00 | 110.7 | 5, 10, 15, 20, 30, 40, 50 | 2.00 | -34.70 | -35.09 | +0.39 |
| fast_hot | 165.0 | 5, 10, 15, 20, 30, 40, 50, 60 | 1.98 | 165.3 | 5, 10, 15, 20, 30, 40, 50, 60 | 1.98 | -41.57 | -41.81 | +0.24 |

At 15 mV the model's IM3 lies 0.24 to 0.39 dB above the transistors' at the three corners, and its IIP3 is 111 to 165 mV, with the slope at 2 up to 50 or 60 mV.
The model carries the common mode of the unit outputs as well as of its inputs, the capacitors' change with plate common mode and differential, and the common-mode capacitance of each node.
The columns amplitude_mv and im3_dbc (read over 4 to 14 us) of each corner are in build/records/im3.CORNER.dat for plotting. doc/im3.png was drawn from these files on 2026-12-24 at 08:10 UTC by the IM3 part of doc/plots.tcl alone, and the other plots were not redrawn.

### IM3 by mechanism

Table im3_split (records::split_table) gives the model's IM3 at 15 mV at tt with each distortion term turned off in turn, with the terms of each section alone and at the output of each section, beside the im3 bench's figure.
It comes from the model bench run with -split, the bench model_split of build/records.toml, which `make records` makes with the other runs and `make im3-split` makes alone.
Its run is the model_split row of the runs table, and the transistor row is the im3 run at tt of the same table. The reading of the split is in doc/model.md (section IM3 by mechanism and by section).

| Case | IM3 at 15 mV, tt, code 1, vctrl 1.1972 V (dBc) |
| --- | --- |
| all terms | -37.92 |
| without g3 (unit's cubic) | -37.46 |
| without alpha (gm against input common mode) | -47.43 |
| without k2 (common mode from the unit inputs) | -40.61 |
| without k2o (common mode from the unit outputs) | -63.01 |
| without gout3 (output conductance cubic) | -37.95 |
| without Ccm (capacitance against plate common mode) | -36.96 |
| without Cv2 (capacitance against differential) | -37.32 |
| preamp terms alone | -56.53 |
| biquad1 terms alone | -38.41 |
| biquad2 terms alone | -59.43 |
| at the preamp output | -56.17 |
| at biquad1's first node | -42.97 |
| at biquad1's output | -41.71 |
| at biquad2's first node | -34.30 |
| at the filter output | -37.92 |
| transistors, im3 bench | -38.29 |

## Centre frequency sensitivity

Jobs records::sensitivity_jobs, tables centre and ripple (records::sensitivity_tables).
The response comes from one run with 137 signal-side tones of 0.3 mV each at once, with Schroeder phases to keep the peak low. The tones lie on a 20 kHz grid from 0.80 to 1.80 MHz and from 3.20 to 4.40 MHz, where the -3 dB frequencies fall, and on a coarser grid from 0.20 to 8.00 MHz elsewhere.
Each tone is read by measure::complex_amplitude over 6 to 56 us, which holds whole periods of every tone. The centre is the mean of the two -3 dB frequencies of the signal-side response, taken by measure::centre.
The shift per mV is the change of the centre between vctrl (or vdd) moved by +20 mV and by -20 mV, divided by 40 mV. A run stops with an error if a -3 dB frequency falls outside the fine grid.

| Corner | Centre (MHz) | Lower -3 dB (MHz) | Upper -3 dB (MHz) | Centre, vctrl -20 mV (MHz) | Centre, vctrl +20 mV (MHz) | Shift per mV of vctrl (Hz/mV) | Centre, vdd -20 mV (MHz) | Centre, vdd +20 mV (MHz) | Shift per mV of vdd (Hz/mV) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 2.5151 | 1.0470 | 3.9833 | 2.5057 | 2.5263 | +514.2 | 2.4929 | 2.5371 | +1104.3 |
| slow_cold | 2.5134 | 1.0452 | 3.9815 | 2.5022 | 2.5245 | +557.8 | 2.4845 | 2.5419 | +1435.3 |
| fast_hot | 2.5147 | 1.0489 | 3.9804 | 2.5047 | 2.5245 | +495.4 | 2.4968 | 2.5321 | +882.9 |

For the ripple record a 2.50 MHz tone of 5 mV drives the model while a 100 kHz sine of 10 mV peak rides on vctrl or, in a separate run, on vdd. The sideband level is the output tone at 2.40 MHz or 2.60 MHz against the tone at 2.50 MHz, read by measure::complex_amplitude over 6 to 26 us. The run without ripple shows the floor of the measurement.

| Corner | Ripple on | Sideband at 2.40 MHz (dBc) | Sideband at 2.60 MHz (dBc) |
| --- | --- | --- | --- |
| tt | none | -143.6 | -142.8 |
| tt | vctrl | -45.7 | -45.4 |
| tt | vdd | -38.5 | -38.2 |
| slow_cold | none | -143.4 | -142.6 |
| slow_cold | vctrl | -44.8 | -44.5 |
| slow_cold | vdd | -36.2 | -36.0 |
| fast_hot | none | -144.1 | -143.2 |
| fast_hot | vctrl | -45.8 | -45.5 |
| fast_hot | vdd | -40.4 | -40.2 |

## Blocker SFDR

Jobs records::sfdr_jobs and records::rejection_jobs, tables imbalance, rejection and sfdr (records::blocker_tables).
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
| 1 | 45.49 | +0.069 | -0.059 | -51.26 | +0.538 | +0.061 |
| 2 | 45.36 | +0.053 | -0.058 | -47.55 | -0.413 | -0.418 |
| 3 | 32.11 | -0.063 | +0.000 | -32.91 | +4.379 | +0.830 |
| 4 | 46.74 | +0.008 | +0.169 | -51.99 | -0.388 | -0.183 |
| 5 | 38.26 | -0.408 | +0.111 | -40.06 | +1.912 | +0.345 |
| 6 | 37.97 | -0.336 | -0.091 | -39.66 | +1.980 | +0.396 |
| 7 | 42.18 | +0.017 | +0.004 | -44.81 | -0.977 | -0.343 |
| 8 | 48.56 | +0.448 | +0.028 | -60.46 | +0.175 | -0.043 |

The sample with the lowest rejection loads the model. The model's rejection is read at slow_cold with a tone of 5 mV by measure::tone_amplitude over 6 to 26 us.

| At slow_cold | Rejection (dB) |
| --- | --- |
| transistors, sample 3 (lowest rejection) | 32.11 |
| model with the output imbalance | 50.32 |
| model with the leak-matched imbalance (calibrated to this sample, no check) | 32.06 |
| model without imbalance | 50.73 |

### SFDR

SFDR is the wanted output tone against the largest other line on the signal side from 1.30 to 3.70 MHz, in dB. The lines are read by measure::complex_amplitude on a 50 kHz grid over 6 to 26 us, a window that holds whole periods of every tone and product.
Every intermodulation product lies on the grid of the largest common divisor of the two tone frequencies. A largest line off that grid is marked floor, because it is the floor of the measurement, and the SFDR beside it is a lower bound.
The image blocker runs once with each imbalance of the worst sample, at every corner. The other blockers run without imbalance.

| Blocker (MHz) | Imbalance | Blocker (mV) | SFDR tt (dB) | Largest line tt (MHz) | SFDR slow_cold (dB) | Largest line slow_cold (MHz) | SFDR fast_hot (dB) | Largest line fast_hot (MHz) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| -2.5 | output | 5 | 71.2 | 2.50 | 71.2 | 2.50 | 71.3 | 2.50 |
| -2.5 | output | 15 | 58.0 | 3.00 | 55.2 | 3.00 | 59.3 | 3.00 |
| -2.5 | output | 50 | 36.2 | 3.00 | 32.8 | 3.00 | 37.9 | 3.00 |
| -2.5 | leak-matched, calibrated | 5 | 32.6 | 2.50 | 32.6 | 2.50 | 32.6 | 2.50 |
| -2.5 | leak-matched, calibrated | 15 | 23.1 | 2.50 | 23.1 | 2.50 | 23.1 | 2.50 |
| -2.5 | leak-matched, calibrated | 50 | 12.7 | 2.50 | 12.7 | 2.50 | 12.7 | 2.50 |
| +7.5 | none | 5 | 139.9 | 3.70 (floor) | 139.7 | 3.70 (floor) | 140.3 | 3.70 (floor) |
| +7.5 | none | 15 | 139.0 | 3.70 (floor) | 138.9 | 3.70 (floor) | 139.3 | 3.70 (floor) |
| +7.5 | none | 50 | 121.8 | 3.70 (floor) | 121.7 | 3.70 (floor) | 122.2 | 3.70 (floor) |
| -7.5 | none | 5 | 80.2 | 3.50 | 77.4 | 3.50 | 81.7 | 3.50 |
| -7.5 | none | 15 | 70.7 | 3.50 | 67.8 | 3.50 | 72.1 | 3.50 |
| -7.5 | none | 50 | 59.8 | 3.50 | 56.7 | 3.50 | 61.5 | 3.50 |

Sample 3 has the lowest rejection in this run of the imbalance bench, so its imbalances load the image blocker.

## Monte Carlo against the transistor samples

Runs benches/model_monte_carlo.tcl (`make monte-carlo`), tables monte_carlo_sigmas, monte_carlo_rejection, monte_carlo_samples, monte_carlo_image and monte_carlo_checks (records::monte_carlo_tables).
The model runs 100 mismatch samples at tt, each at the code and vctrl of the model bench's run there, and one run without mismatch.
Every array of gm units of each path draws its own relative gm error and its own output conductance per unit, and every capacitor array of each integrator (the fixed units, each bank group and the half unit) draws its own relative capacitance error. An array of n units draws sigma / sqrt(n), where sigma is the spread of one unit.
The sigmas come from 100 fixed-seed mismatch samples of the model's block deck (benches/model_blocks.tcl) at tt, as g1 of the transfer fit, gout at 2.5 MHz, and the capacitance of the unit and of the half unit at 2.5 MHz at the model's vctrl.
The draws come from Tcl's rand() with the fixed seed given in the table. The unit's offsets, its common-mode and distortion terms, the switches and the wiring are not drawn.

| Spread of one unit | Sigma |
| --- | --- |
| gm (g1) | 0.356 % |
| output conductance gout | 33.649 nS (mean 13.583 nS) |
| capacitor unit | 0.119 % |
| half unit | 0.106 % |
| block samples | 100 |
| model samples, seed | 100, 1 |
| code and vctrl of the model samples | 1, 1.1972 V |

Each sample runs twice, once with 25 signal-side and once with 25 image-side complex tones of 0.1 mV on a 100 kHz grid from 1.30 to 3.70 MHz, with Schroeder phases. Each output tone is read over 6 to 16 us, which holds whole periods of every tone.
Rejection is defined as for rejection_db of the response bench, the worse of I and Q at 2.5 MHz. The image response at a frequency f is the output at f for an image-side tone at -f against the same output's signal-side gain at 2.5 MHz, the larger of I and Q.
The transistor samples are the 8 fixed-seed samples of the response bench at tt, the samples of the image rejection row, read from each sample's AC sweep in the same way. Each transistor sample tunes itself, while the model's samples keep the nominal tuning. The transistor record of 40 samples is the mismatch record in doc/design_notes.md (section Mismatch record, made by `make mismatch` on 2026-12-24), which gives its mean, sigma and worst only.

| Rejection at tt | Mean (dB) | Sigma (dB) | Worst (dB) | Below 30 dB |
| --- | --- | --- | --- | --- |
| model, 100 samples | 42.4 | 4.4 | 31.4 | 0 of 100 |
| model without mismatch | 50.7 |  |  |  |
| transistors without mismatch | 50.1 |  |  |  |
| transistors, 8 samples of the response bench | 42.8 | 5.4 | 32.8 | 0 of 8 |
| transistors, 40 samples of the mismatch record | 40.5 | 4.9 | 32.1 |  |

The response bench's own rejection_db of each transistor sample is given beside the value read here, as a check of the reading.

| Transistor sample | Rejection read here (dB) | rejection_db of the bench (dB) |
| --- | --- | --- |
| 1 | 46.49 | 46.49 |
| 2 | 44.39 | 44.39 |
| 3 | 32.82 | 32.82 |
| 4 | 48.36 | 48.36 |
| 5 | 38.85 | 38.85 |
| 6 | 40.32 | 40.32 |
| 7 | 42.17 | 42.17 |
| 8 | 48.63 | 48.63 |

| Image tone (MHz) | Model mean (dB) | Model sigma (dB) | Model largest (dB) | Model without mismatch (dB) | Transistors without mismatch (dB) | Transistor mean (dB) | Transistor sigma (dB) | Transistor largest (dB) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| -1.3 | -37.3 | 2.2 | -29.7 | -40.3 | -40.2 | -37.2 | 2.9 | -31.0 |
| -1.6 | -39.2 | 2.6 | -30.5 | -43.2 | -43.2 | -39.1 | 3.5 | -32.1 |
| -1.9 | -39.9 | 3.4 | -30.5 | -46.0 | -45.6 | -39.8 | 4.1 | -31.9 |
| -2.2 | -41.0 | 4.0 | -30.9 | -48.5 | -47.8 | -41.1 | 4.7 | -32.2 |
| -2.5 | -42.4 | 4.4 | -31.4 | -50.7 | -50.1 | -42.8 | 5.4 | -32.8 |
| -2.8 | -43.9 | 4.7 | -31.9 | -52.8 | -52.9 | -44.4 | 6.0 | -33.4 |
| -3.1 | -44.0 | 5.1 | -31.9 | -55.0 | -53.9 | -44.8 | 6.7 | -33.5 |
| -3.4 | -44.5 | 5.4 | -32.4 | -57.4 | -54.8 | -45.3 | 6.7 | -34.1 |
| -3.7 | -45.2 | 5.7 | -32.7 | -58.7 | -56.4 | -46.3 | 7.2 | -34.4 |

No parameter of the model was adjusted to any transistor figure of this section, and the sigmas come from the block runs alone, so every agreement in the next table is a check. The rejection is taken to agree when the model's mean lies within 1 dB of the 40-sample record and its sigma within 30 % of the record's.

| Check | Value |
| --- | --- |
| image response without mismatch, largest gap from -1.30 to -3.00 MHz | 0.6 dB |
| image response without mismatch, largest gap beyond -3.00 MHz | 2.7 dB, model lower |
| transistors' image beyond -3.00 MHz, highest | -53.9 dB |
| mean rejection, model less the 40-sample record | +1.9 dB |
| mean rejection, model less the 8 response samples | -0.3 dB |
| sigma of the rejection, model against the record | 4.4 against 4.9 dB |
| rejection agrees within 1 dB in mean and 30 % in sigma | no |
| image band, largest gap of the mean image response to the 8 response samples | 1.2 dB |
| image band, frequencies where the model's sigma is narrower | 25 of 25, by up to 1.6 dB |
| uncertainty of a sigma from 8 samples | 27 % |
| sigma at -2.5 MHz of the 8 response samples | 5.4 dB, record 4.9 dB |

Without mismatch the model's rejection is 50.7 dB against 50.1 dB on the transistors, and its image response lies within 0.6 dB of theirs from -1.30 to -3.00 MHz. Beyond -3.00 MHz, where the transistors' image lies 54 dB or more below the signal, the model's image is up to 2.7 dB lower.
Under mismatch the model's mean rejection is 42.4 dB, 1.9 dB above the 40-sample record (40.49 dB) and 0.3 dB below the 8 response samples of this run (42.8 dB), so the rejection does not agree within 1 dB in mean. Its sigma of 4.4 dB lies within 30 % of the record's 4.86 dB, and its worst of 100 samples, 31.4 dB, lies 0.7 dB below the record's worst of 40 (32.11 dB).
Over the image band the model's mean image response lies within 1.2 dB of the 8 samples' mean, and the model's sigma is narrower than theirs at all 25 frequencies, by up to 1.6 dB.
Both transistor sets come from the design as it stands. The mean of the 8 response samples lies 2.3 dB above that of the 40-sample record, and the model's mean lies near the former.
The model draws no mismatch of its common-mode and distortion terms, so that item stays open.

## Against the specification

Table specification (records::specification_table).
Two rows of the specification bear on these records, IM3 of at most -35 dBc with two 15 mV tones and image rejection of at least 30 dB under mismatch. They are judged on the transistors, and the table below only compares the model's figures with them. The run with the leak-matched imbalance is calibrated to the transistors' rejection, so it is left out.

| Figure | Limit | Value | Result |
| --- | --- | --- | --- |
| model IM3 at 15 mV, tt | -35 dBc max | -37.92 | met |
| model IM3 at 15 mV, slow_cold | -35 dBc max | -34.70 | unmet |
| model IM3 at 15 mV, fast_hot | -35 dBc max | -41.57 | met |
| model rejection with the output imbalance, slow_cold | 30 dB min | 50.32 | met |
