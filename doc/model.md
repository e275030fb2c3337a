# Real-number model

model/complex_filter.sv is a real-number SystemVerilog model of the filter for system simulation and for the records that are too long for transistors.
It runs in Icarus Verilog (`iverilog -g2012`), and model/bench.sv is its testbench.
Every figure it gives comes from parameters that the model bench measures on the transistor blocks at the same corner, so use it only with a parameter file made at the corner you want.

## Equations

Each node is a differential voltage, and its equation is the sum of the unit currents into it:

```
C(node) dv/dt = sum over arrays into the node of  n sign (g(v_in, vcm_in) - cm dv_in/dt)
              - sum over arrays out of the node of n sign cr dv_out/dt
              - (units with an output on the node) gout v
g(v, vcm) = (g1 + alpha vcm) v + g3 v^3
vcm(node) = sum over arrays into the node of n (k2 v_in^2 + gcmi vcm_in) / ((units with an output on the node) gcm)
```

The unit's own transfer is very linear (g3 / g1 is under 0.01 per V^2), so the filter's IM3 comes from the common mode.
Each unit sources a common-mode current that grows with the square of its differential input, the diodes of the units on the node turn it into a common-mode voltage, and that voltage moves the gm of the units that the node drives.
The model takes the common mode as quasi-static, because its pole lies near 10 MHz, above the products it sets.

An array is n units from one node to another, with sign -1 where its outputs are crossed (damping, feedback and the preamp's diode load).
The crossing arrays carry sign -1 into the I path and +1 into the Q path, so the signal side is the one where Q lags I.
The unit counts are the model's parameters and equal the circuit's: a preamp of 10 input units and 1 load, then the two biquads (input, damping, forward, feedback and the two crossing arrays: 2, 5, 3, 3, 8, 8 and 3, 2, 4, 5, 8, 8).

Each integrator node carries (3 + code) capacitor units of C(vctrl), or 2.5 + code at the output of the second biquad, the group switches (code on, 7 - code off), the bank wiring of the groups that are switched in, and on every node the input and output capacitance of the units on it and its wiring.
The wiring comes from the capacitors of the netlists (the extracted first biquad, the estimates of the other levels) and the rated load of 0.5 pF per output pin.

The update is a Heun step of 1 ns.
The transcapacitances use the last slope estimate, which is accurate because they are about 1 % of each node's capacitance.

## Parameters

The model bench (benches/model.tcl) simulates these blocks at vdd and at vdd plus and minus 50 mV, so that every parameter has a supply slope:

| Parameter | Block and definition |
|---|---|
| g1, g3 | gm_unit: least-squares odd cubic fit of the differential output current (outputs held at the trip point) over an input sweep of -0.3 to 0.3 V |
| gout, cout | gm_unit: real and imaginary parts of the output admittance at 2.5 MHz, inputs at the trip point |
| cin | gm_unit: input capacitance at 2.5 MHz, outputs at the trip point |
| cm, cr | gm_unit: forward and reverse transcapacitance at 2.5 MHz (y21 = gm - j w cm, y12 = -j w cr) |
| alpha | gm_unit: change of g1 per volt of input common mode, from the transfer sweeps at plus and minus 50 mV of input common mode |
| k2 | gm_unit: even quartic fit of the common-mode output current (both pins, outputs held) against the differential input |
| gcmi | gm_unit: common-mode output current per volt of input common mode |
| gcm | gm_unit: common-mode conductance of the outputs driven together, inputs at the trip point |
| trip | gm_unit with all four pins tied: the plate common mode for the capacitor sweep |
| cu | cap_unit: differential capacitance at 2.5 MHz for vctrl from 0.3 to 3.0 V in 0.1 V steps |
| switch_on, switch_off | cap_switch: differential capacitance at its integrator side, on with the group side open, off with the group side held |

Every value is differential, as the current in a floating short per volt of differential drive.
The parameter file has one parameter a line: name, three indices and the value.

## Running it

Compile and run the testbench with a parameter file from a model bench run:

```
iverilog -g2012 -o build/model.vvp model/complex_filter.sv model/bench.sv
vvp -n build/model.vvp +params=PATH/model.params +tones=tones.txt +out=out.dat \
    +code=1 +vctrl=1.37 +vdd=3.3 +start_us=0 +stop_us=10
```

| Plusarg | Meaning |
|---|---|
| +tones | file of complex tones, one a line: frequency (Hz), differential peak (V), side (+1 for Q lagging I), phase (degrees) |
| +code, +vctrl, +vdd | bank code, control voltage and supply |
| +start_us, +stop_us | part of the run written to +out, as time, out_i and out_q |
| +vctrl_ripple, +vdd_ripple, +ripple_hz | optional sine ripple on vctrl or vdd |
| +iq_gain_error, +iq_phase_deg | optional I to Q imbalance at the Q input |

Pass `-Pbench.STEP=0.5` to iverilog for a step of 0.5 ns.
A run of 10 us takes about 4 s.

## Agreement

The model bench tunes the transistor filter, reads its gain at 2.5 MHz, runs the model at the same code and vctrl, and prints gain_db, transistor_gain_db and gain_error_db for the row model_agreement (0.5 dB at most).
It also prints step_change_db, the change of the model's gain when the step is halved.
The results per corner are in the datasheet.
