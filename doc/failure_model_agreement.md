# Failure: model gain 0.5 dB below the transistors

## What was seen

The first model bench run at tt (`signoff sim signoff/complex_filter.toml model --corner tt`, 2026-12-23) read a model gain of 10.48 dB against 10.99 dB from the tuned transistors at code 1 and vctrl 1.3725 V, an error of 0.51 dB against the 0.5 dB limit.
The integration was not at fault: halving the step moved the gain by 0.0004 dB, and a linear solve of the same node equations at 2.5 MHz gave the same node voltages.

## Cause

The node voltages of the transistor filter at 2.5 MHz were fed back into the model's node equations to solve for each node's admittance.
Every integrator then carried 3 to 4 % more capacitance than the model, and a conductance of about plus or minus 0.6 uS that the model did not have.

- The group switches were missing from the model. One switch reads 75 fF on and 11.5 fF off (differential), which is 144 fF per node at code 1.
- The unit's forward transfer has an imaginary part that grows with frequency, a transcapacitance of 5.05 fF at tt. Driven from a node in quadrature, the 8 crossing units of each integrator turn it into 8 x 2 pi 2.5 MHz x 5.05 fF = 0.63 uS of conductance, which moves the shape of the passband.

## Fix

The model bench now also simulates the group switch (on and off) and takes the unit as a two-port at 2.5 MHz: input and output capacitance, forward transcapacitance cm and reverse transcapacitance cr.
The model adds the switches to each integrator by code and the transcapacitances to every array.
The same tt run then read 11.03 dB against 10.99 dB (error 0.039 dB), and 0.038 dB at slow_cold and 0.040 dB at fast_hot.
