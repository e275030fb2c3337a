# Failure: model IM3 16 dB better than the transistors after the damping move

## What was seen

After the damping arrays moved to the second nodes of both biquads, the model read IM3 at 15 mV 11.5 to 16.1 dB lower than the im3 bench on the transistors (`make records`, 2026-12-23).
At tt the model read -51.65 dBc against -35.91 dBc.
Its gain still agreed within 0.06 dB, so the linear part of the model was right.

## Cause

The model took the unit's common-mode current from its inputs alone (k2 v_in^2), measured with the outputs held at the trip point.
A sweep of the unit's differential output with its inputs at the trip point shows a second source of the same size and sign, from the diodes and the cross pair.
The model bench at tt reads k2o = -6.12 uA/V^2 against k2 = -5.75 uA/V^2 at 3.3 V (`signoff sim signoff/complex_filter.toml model --corner tt --samples 0`, 2026-12-24).
A node carries the outputs of every unit that drives it, 16 at biquad1's output, so this term sets most of the common mode at twice the tone frequencies, and alpha turns that common mode into the products.
With the damping arrays on the second nodes, the damping units' own k2 adds to it on the node with the largest swing.

A run of the im3 bench with every node saved (tt, 2026-12-24, at the code and vctrl that the search picked before the tuning rule) put the products where the model with k2o puts them: -58.4, -40.9, -39.9, -32.1 and -35.9 dBc at the preamp, biquad1's two nodes, biquad2's first node and the output.
The capacitors add smaller terms (the varactors' capacitance against plate common mode, the switches' junctions against the differential).
The unit's output conductance against its output voltage is too small to matter (gout3 = 33.8 nS/V^2 in the same model bench run).
While the common mode was taken as quasi-static, the common mode of biquad1's first node read up to 3.5 dB more at twice the tone frequencies in the model than in the transistors, because that node's common-mode pole lies near 10 MHz.

## Fix

The model bench now measures k2o and gout3 from an output sweep of the unit, and the capacitors' change with plate common mode and differential and their common-mode capacitance in a deck of their own (doc/model.md).
The model adds k2o to the common-mode sources and the capacitor terms to each node's charge, and it integrates the common mode with its capacitance.
Before the tuning rule, with k2o and the capacitor terms alone, model bench runs of 2026-12-24 read -34.27 dBc at tt and -32.69 dBc at -40 C and 3.465 V, 1.6 and 1.7 dB above the transistors.
With the common-mode capacitance as well, the model read -35.42 and -33.88 dBc, 0.5 dB above the transistors' -35.90 and -34.41 dBc (im3 bench at both points, 2026-12-24, before the tuning rule). The two model figures come from model runs outside the bench, on parameter files rebuilt from the block decks and netlists of the same two bench runs.

On the present design, which tunes at the lowest code that reaches 2.5 MHz, the model reads IM3 within 0.6 dB of the transistors and its gain within 0.06 dB.

| Point | Code, vctrl | Model (dBc) | Transistors (dBc) | Model gain error (dB) |
|---|---|---|---|---|
| tt, 27 C, 3.3 V | 1, 1.197 V | -37.92 | -38.29 | 0.052 |
| tt, -40 C, 3.465 V | 3, 1.474 V | -35.69 | -36.21 | 0.056 |

The model figures come from `signoff sim signoff/complex_filter.toml model --corner tt --samples 0`, without and with `--at temp=-40 --at vdd=3.465`, and the transistor figures from the rows im3 and im3_cold of `signoff sim signoff/complex_filter.toml im3 --corner tt --samples 0`, all of 2026-12-24 (doc/model.md, section IM3 against the transistors).
The records at tt, slow_cold and fast_hot read 0.24 to 0.39 dB above the transistors (`make records` on the design as it stands, finished 2026-12-24 08:08 UTC, doc/records.md).

The model bench first split IM3 by mechanism in every run, which took 11 more model runs, about 90 s of CPU time, in each of the six model bench runs of CI (three corners and the planted fault cross_pair_wide at each).
The split now runs only with -split, as the records' bench model_split (`make im3-split`), and its table is in doc/model.md.
