# Real-number model

model/complex_filter.sv is a real-number SystemVerilog model of the filter for system simulation and for the records that are too long for transistors.
It runs in Icarus Verilog (`iverilog -g2012`), and model/bench.sv is its testbench.
Every figure it gives comes from parameters that the model bench measures on the transistor blocks at the same corner, so use it only with a parameter file made at the corner you want.

## Equations

Each node is a differential voltage, and its equation is the sum of the unit currents into it:

```
C(node) dv/dt = sum over arrays into the node of  n (sign (1 + e_gm) (g(v_in, vcm_in) - cm dv_in/dt) - (gout + e_gout) v)
              - sum over arrays out of the node of n sign cr dv_out/dt
              - G(node) v
g(v, vcm) = (g1 + alpha vcm) v + g3 v^3
gcm (units with an output on the node) vcm(node) = sum over arrays into the node of n (k2 v_in^2 + gcmi vcm_in)
```

The unit's own transfer is very linear (g3 / g1 is under 0.01 per V^2), so the filter's IM3 comes from the common mode.
Each unit sources a common-mode current that grows with the square of its differential input, the diodes of the units on the node turn it into a common-mode voltage, and that voltage moves the gm of the units that the node drives.
The model takes the common mode as quasi-static, because its pole lies near 10 MHz, above the products it sets.
The common-mode equations of all nodes form one linear network. The model solves it exactly at each stage of the Heun step, from the node voltages of that stage, and inverts the network again only when gcm or gcmi move with vdd.

An array is n units from one node to another, with sign -1 where its outputs are crossed (damping, feedback and the preamp's diode load).
The crossing arrays carry sign -1 into the I path and +1 into the Q path, so the signal side is the one where Q lags I.
The mismatch terms e_gm and e_gout are zero unless a mismatch file is given (see Monte Carlo).

Each integrator node carries its fixed capacitor units, its half units and the bank units that the code switches in, all at C(vctrl), together with the group switches (on for the groups switched in, off for the others), the bank wiring of the groups that are switched in, and on every node the input and output capacitance of the units on it and its wiring.
G(node) is the loss of those capacitors, the real part of their admittance at 2.5 MHz. At the tuned vctrl it is below 0.1 nS a unit, a quality factor above 10^5, so it moves the gain by less than 0.01 dB.
The wiring comes from the capacitors of the netlists (the extracted first biquad, the estimates of the other levels) and the rated load of 0.5 pF per output pin.

The update is a Heun step of 1 ns.
The transcapacitances use the last slope estimate, which is accurate because they are about 1 % of each node's capacitance.

## Unit counts

The model bench reads the unit counts from the schematics (circuit/preamp.spice, circuit/biquad1.spice, circuit/biquad2.spice and circuit/cap_bank.spice) and writes them into the parameter file, so a change of an array in the circuit reaches the model without an edit.
A gm_unit instance belongs to an array by its name prefix, and its input and output nets must be the array's, or the bench stops. It also stops on a gm_unit that belongs to no array.

| Array | Prefix, I path | Prefix, Q path | From | To |
|---|---|---|---|---|
| preamp input | xin_ | xin_ (second preamp) | filter input | preamp output |
| preamp load | xload_ | xload_ | preamp output | preamp output, crossed |
| input | xini_ | xinq_ | biquad input | v1 |
| damping | xdampi_ | xdampq_ | out | out, crossed |
| forward | xfwdi_ | xfwdq_ | v1 | output |
| feedback | xfbi_ | xfbq_ | output | v1, crossed |
| first crossing | xx1i_ | xx1q_ | v1 of the other path | v1 |
| second crossing | xx2i_ | xx2q_ | output of the other path | output |

The last six arrays exist in each biquad.
The capacitor counts come the same way: the fixed units and the units of each bank group in cap_bank, and every cap_bank, cap_unit and cap_half across an integrator's net pair in the biquads.
At present the units are 9 and 1 in the preamp, 2, 5, 3, 3, 8 and 8 in the first biquad and 3, 2, 4, 5, 8 and 8 in the second, and every integrator node has 3 fixed units, except the second biquad's output, which has 2 and a half unit.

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
| trip | gm_unit with all four pins tied: the plate common mode for the capacitor sweeps |
| cu, gu | cap_unit: capacitance and loss conductance at 2.5 MHz for vctrl from 0.3 to 3.0 V in 0.1 V steps |
| ch, gh | cap_half: the same for the half unit |
| switch_on, switch_off | cap_switch: differential capacitance at its integrator side, on with the group side open, off with the group side held |

Every value is differential, as the current in a floating short per volt of differential drive.
The loss conductances are near the resolution of the AC solution (steps of about 4 pS), which is far below anything that matters.
The parameter file has one parameter a line: name, three indices and the value. The counts are the lines units, fixed_units, half_units, banks, group_units and group_switches, and the model stops if any is missing.

## Running it

Compile and run the testbench with a parameter file from a model bench run:

```
iverilog -g2012 -o build/model.vvp model/complex_filter.sv model/bench.sv
vvp -n build/model.vvp +params=PATH/model.params +tones=tones.txt +out=out.dat \
    +code=2 +vctrl=2.11 +vdd=3.3 +start_us=0 +stop_us=10
```

| Plusarg | Meaning |
|---|---|
| +tones | file of complex tones, one a line: frequency (Hz), differential peak (V), side (+1 for Q lagging I), phase (degrees) |
| +code, +vctrl, +vdd | bank code, control voltage and supply |
| +start_us, +stop_us | part of the run written to +out, as time, out_i and out_q |
| +vctrl_ripple, +vdd_ripple, +ripple_hz | optional sine ripple on vctrl or vdd |
| +iq_gain_error, +iq_phase_deg | optional I to Q imbalance at the Q input |
| +mismatch | optional mismatch file, in the format of the parameter file |

Pass `-Pbench.STEP=0.5` to iverilog for a step of 0.5 ns.
A run of 10 us takes about 6 s.

## Agreement

The model bench tunes the transistor filter, reads its gain at 2.5 MHz, runs the model at the same code and vctrl, and prints these figures:

| Figure | Meaning |
|---|---|
| gain_db | the model's gain at 2.5 MHz with a 1 mV tone, the worse of I and Q (row model_gain) |
| transistor_gain_db | the tuned transistors' gain at 2.5 MHz from an AC sweep |
| gain_error_db | the difference of the two (row model_agreement, 0.5 dB at most) |
| attenuation_db | the model's gain at 2.5 MHz less its gain at 7.5 MHz |
| im3_dbc | the model's IM3 with two 15 mV tones at 2.2 and 2.8 MHz, read over 4 to 14 us as the im3 bench reads the transistors |
| step_change_db | the largest change of the gain at 2.5 MHz, the gain at 7.5 MHz and the IM3 when the step is halved to 0.5 ns |

The results per corner are in the datasheet and in doc/records.md.

## Monte Carlo

`make monte-carlo` runs the model with mismatch at tt and compares its image response with the transistor samples. It is not part of CI, and `make records` writes its results into doc/records.md.
A mismatch file holds, for each array a and path p, the lines `gm_error a p 0 VALUE` (relative) and `gout_error a p 0 VALUE` (S per unit), and for each integrator node and capacitor array k the line `cap_error node k 0 VALUE` (relative), where k is 0 to 2 for the bank groups, 3 for the fixed units and 4 for the half units.
benches/model_monte_carlo.tcl draws these for an array of n units with sigma / sqrt(n), taking sigma from the block spreads of the model_blocks bench (benches/model_blocks.tcl, the model's block deck run once at the corner's supply for each mismatch sample).
