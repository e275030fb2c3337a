# Failure: model IM3 26 dB better than the transistors

## What was seen

The first IM3 record on the model (`make records`, 2026-12-23) read -71.6 dBc at tt with two tones of 15 mV, where the im3 bench on the transistors reads -45.4 dBc.
The model then had only the unit's differential transfer, g1 v + g3 v^3, fitted with the outputs held at the trip point.

## Cause

The unit's differential transfer is very linear (g3 / g1 is 0.0068 per V^2 at tt), as a Nauta cell should be, so it cannot give -45 dBc at the swings inside the filter.
Block runs at tt showed the two terms that do.
The unit sources a common-mode current of k2 v^2 into its outputs, with k2 = -5.6 uA/V^2, and its gm rises by alpha = 11.2 uS per volt of input common mode (1.3 % per 10 mV).
At the first biquad's output, 8 crossing units with about 180 mV of differential swing give a few mV of common mode at twice the tone frequencies, and the units that read that node mix it back into the difference signal.

## Fix

The model bench now sweeps the transfer at three input common modes and measures the common-mode current and conductance of the unit (alpha, k2, gcmi, gcm), and the model solves each node's common mode each step (doc/model.md).
The model's IM3 at 15 mV then read -47.6 dBc at tt against -45.4 dBc on the transistors, and its gain did not move (11.03 dB).
