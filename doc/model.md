# Real-number model

model/complex_filter.sv is a real-number SystemVerilog model of the filter for system simulation and for the records that are too long for transistors.
It runs in Icarus Verilog (`iverilog -g2012`), and model/bench.sv is its testbench.
Every figure it gives comes from parameters that the model bench measures on the transistor blocks at the same corner, so use it only with a parameter file made at the corner you want.

## Equations

Each node is a differential voltage v with a common mode vcm, and its charge follows the sum of the unit currents into it:

```
d/dt [ (C(node) + Ccm(node) vcm + Cv2(node) v^2 / 3) v ]
    = sum over arrays into the node of  n (sign (1 + e_gm) (g(v_in, vcm_in) - cm dv_in/dt) - (gout + e_gout) v - gout3 v^3)
    - sum over arrays out of the node of n sign cr dv_out/dt
    - G(node) v
g(v, vcm) = (g1 + alpha vcm) v + g3 v^3
```

The common mode of the nodes is one linear network with its own capacitance:

```
Ccommon(node) dvcm/dt + gcm (units with an output on the node) vcm
    = sum over arrays into the node of n (k2 v_in^2 + k2o v^2 + gcmi vcm_in) - Ccm(node) v dv/dt
```

The unit's own transfer is very linear (g3 / g1 is under 0.01 per V^2), so the filter's IM3 comes from the common mode.
Each unit sources a common-mode current that grows with the square of the differential voltage at its inputs (k2) and at its outputs (k2o), the diodes of the units on the node turn it into a common-mode voltage, and that voltage moves the gm of the units that the node drives (alpha).
The output term is the larger one, because a node carries the outputs of more units than it feeds, and it has the same sign as the input term.
On the damped second nodes it adds to the damping units' own k2.
The capacitors add two smaller terms: the varactors' capacitance falls as their plates rise toward the well at vctrl (Ccm), which both moves the node's capacitance with vcm and draws a common-mode charge Ccm v^2 / 2 from the node, and the differential capacitance grows with v^2 (Cv2), mostly in the group switches' junctions.
The common-mode pole of the first biquad's nodes lies near 10 MHz, close enough to the products at twice the tone frequencies that the common mode is integrated with its capacitance rather than taken as quasi-static.
The common-mode step is trapezoidal and implicit, and the model inverts C/h + G/2 again only when vdd, vctrl or the code move, because the preamp's common-mode time constant is only a few steps.
The common mode of the trial stage of each Heun step is kept for the next step. Taking it again from the corrected voltages moved IM3 by 0.01 dB at tt in a model run outside the bench (2026-12-24).

An array is n units from one node to another, with sign -1 where its outputs are crossed (damping, feedback and the preamp's diode load).
The crossing arrays carry sign -1 into the I path and +1 into the Q path, so the signal side is the one where Q lags I.
The mismatch terms e_gm and e_gout are zero unless a mismatch file is given (see Monte Carlo).

Each integrator node carries its fixed capacitor units, its half units and the bank units that the code switches in, all at C(vctrl), together with the group switches (on for the groups switched in, off for the others), the bank wiring of the groups that are switched in, and on every node the input and output capacitance of the units on it and its wiring.
Ccm, Cv2 and Ccommon are summed over the same parts, Ccommon with each wiring capacitor to another net counted in full.
G(node) is the loss of the capacitors, the real part of their admittance at 2.5 MHz. At the tuned vctrl it is below 0.1 nS a unit, a quality factor above 10^5, so it moves the gain by less than 0.01 dB.
The wiring comes from the capacitors of the netlists (the extracted first biquad, the estimates of the other levels) and the rated load of 0.5 pF per output pin.

The update is a Heun step of 1 ns.
The transcapacitances use the last slope estimate, which is accurate because they are about 1 % of each node's capacitance.

### Switching terms off

Each distortion term can be turned off with a plusarg, and the terms of a section kept alone, which is how the model bench splits IM3 by mechanism when it runs with -split (section IM3 by mechanism and by section):

| Plusarg | Effect |
|---|---|
| +without_g3, +without_alpha, +without_k2, +without_k2o, +without_gout3 | sets that unit term to zero |
| +without_cap_cm, +without_cap_v2 | sets Ccm or Cv2 of every node to zero |
| +sections=MASK | keeps the distortion terms of the nodes of the sections in MASK (1 preamp, 2 biquad1, 4 biquad2), and sets those of the others to zero |
| +nodes=FILE | writes v and vcm of every node from +start_us, for reading IM3 at each section |

A unit's terms belong to the node that its output drives.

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
| gout3 | gm_unit: cubic term of an odd cubic fit of the differential output current over an output sweep of -0.3 to 0.3 V, inputs at the trip point |
| cin | gm_unit: input capacitance at 2.5 MHz, outputs at the trip point |
| cm, cr | gm_unit: forward and reverse transcapacitance at 2.5 MHz (y21 = gm - j w cm, y12 = -j w cr) |
| alpha | gm_unit: change of g1 per volt of input common mode, from the transfer sweeps at plus and minus 50 mV of input common mode |
| k2 | gm_unit: even quartic fit of the common-mode output current (both pins, outputs held) against the differential input |
| k2o | gm_unit: even quartic fit of the common-mode output current (both pins) against the differential output, inputs at the trip point |
| gcmi | gm_unit: common-mode output current per volt of input common mode |
| gcm | gm_unit: common-mode conductance of the outputs driven together, inputs at the trip point |
| cin_common, cout_common | gm_unit: capacitance at 2.5 MHz of the inputs or the outputs driven together |
| trip | gm_unit with all four pins tied: the plate common mode for the capacitor sweeps |
| cu, gu | cap_unit: capacitance and loss conductance at 2.5 MHz for vctrl from 0.3 to 3.0 V in 0.1 V steps |
| ch, gh | cap_half: the same for the half unit |
| cu_cm, ch_cm | cap_unit, cap_half: change of the capacitance per volt of plate common mode, from plus and minus 50 mV about the trip point, at each vctrl (Ccm) |
| cu_v2, ch_v2 | cap_unit, cap_half: x^2 term of an even quartic fit of the capacitance over plate differentials of -0.3 to 0.3 V in 0.1 V steps, at each vctrl (Cv2) |
| cu_common, ch_common | cap_unit, cap_half: capacitance of both plates driven together at each vctrl |
| switch_on, switch_off | cap_switch: differential capacitance at its integrator side, on with the group side open, off with the group side held |
| switch_on_cm, switch_on_v2, switch_off_cm, switch_off_v2, switch_on_common, switch_off_common | cap_switch: the same terms as for the capacitor unit |
| wiring, common_wiring | netlists: the floating capacitance of a pair plus a quarter of each side's load, and the load of both sides |

The unit's terms come from the model's block deck, and the capacitor and switch terms from a second deck without units (model_plates), because the units' operating point needs gmin stepping at almost every analysis.
Two terms are left out: the unit's gm moves by 60 nS per volt of output common mode and its port capacitances by less than 0.1 fF over 0.3 V of differential, both at tt in block runs outside the bench (2026-12-24), which is below anything that matters.

Every value is differential, as the current in a floating short per volt of differential drive.
The loss conductances are near the resolution of the AC solution (steps of about 4 pS), which is far below anything that matters.
The parameter file has one parameter a line: name, three indices and the value. The counts are the lines units, fixed_units, half_units, banks, group_units and group_switches, and the model stops if any is missing, or if a distortion or common-mode term is missing, as in a file written before those terms existed.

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
A run of 10 us at 1 ns takes about 7 s, and the IM3 run of 14.1 us about 10 s (model bench at tt, 2026-12-24, command below).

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

Run as `tclsh benches/model.tcl -split`, the bench also splits IM3 by mechanism and by section (see below) and prints each case as a figure (im3_all_dbc, im3_without_k2o_dbc, im3_only_biquad1_dbc, im3_at_biquad1_dbc and so on).
The split takes 11 more model runs, about 90 s of CPU time, so CI runs the bench without it.
The records run it as the bench model_split of build/records.toml, which `make im3-split` makes alone and `make records` makes with the other records.

## IM3 against the transistors

The model's IM3 at 15 mV per tone agrees with the im3 bench within 0.6 dB at the two points below, at the code and vctrl that the tuning rule picks (the lowest code that reaches 2.5 MHz).

| Point | Code, vctrl | Model (dBc) | Transistors (dBc) | Difference (dB) | Model gain error (dB) |
|---|---|---|---|---|---|
| tt, 27 C, 3.3 V | 1, 1.197 V | -37.92 | -38.29 | +0.38 | 0.052 |
| tt, -40 C, 3.465 V | 3, 1.474 V | -35.69 | -36.21 | +0.52 | 0.056 |

The model figures come from `signoff sim signoff/complex_filter.toml model --corner tt --samples 0` and the same command with `--at temp=-40 --at vdd=3.465`, and the transistor figures from `signoff sim signoff/complex_filter.toml im3 --corner tt --samples 0`, whose rows im3 and im3_cold give the two points. All three ran on 2026-12-24, each into its own --out folder.
The model bench at tt took 2 min 21 s of wall time and 123 s of CPU time.
The IM3 records of doc/records.md (`make records`, finished 2026-12-24 08:08 UTC) were made on the design as it stands, at code 1 at every corner, and read 0.24 to 0.39 dB above the transistors.

### IM3 by mechanism and by section

The split below is the table im3_split of doc/records.md. `make records` ran it as `signoff sim build/records.toml model_split --corner tt --out build/records/model_split.tt -j 1` (finished 2026-12-24 07:10 UTC), and `make im3-split` makes the same run alone.
IM3 is at 15 mV per tone, in dBc, at code 1 and vctrl 1.1972 V. A term whose removal lowers IM3 the most sets it.
The transistor row is the im3 bench run of the same records at tt, at the same code and vctrl (`signoff sim signoff/complex_filter.toml im3 --corner tt --out build/records/im3.tt -j 1`, finished 2026-12-24 07:04 UTC).

| Case | IM3 at tt (dBc) |
|---|---|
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

The first biquad makes the products, since its terms alone give IM3 within 0.5 dB of all terms.
Its unit outputs' common mode (k2o), turned into differential current by alpha, gives most of them. Without k2o IM3 falls by 25 dB, and the unit inputs' common mode (k2) adds 2.7 dB.
Without alpha IM3 falls by 9.5 dB, and what remains comes from the capacitors and the unit's cubic.
The varactors' dependence on plate common mode (Ccm) partly cancels the path through alpha, so removing it raises IM3 by 1.0 dB.
The capacitors' dependence on the differential (Cv2) and the unit's own cubic take 0.6 and 0.5 dB off, and its output conductance changes nothing measurable.
Biquad2 makes few products of its own, but it passes the products at 1.6 and 3.4 MHz with more gain than the tones, which lifts IM3 by 3.8 dB from biquad1's output to the filter output.

## Monte Carlo

`make monte-carlo` runs the model with mismatch at tt and compares its image response with the transistor samples. It is not part of CI, and `make records` prints its tables for doc/records.md.
A mismatch file holds, for each array a and path p, the lines `gm_error a p 0 VALUE` (relative) and `gout_error a p 0 VALUE` (S per unit), and for each integrator node and capacitor array k the line `cap_error node k 0 VALUE` (relative), where k is 0 to 2 for the bank groups, 3 for the fixed units and 4 for the half units.
benches/model_monte_carlo.tcl draws these for an array of n units with sigma / sqrt(n), taking sigma from the block spreads of the model_blocks bench (benches/model_blocks.tcl, the model's block deck run once at the corner's supply for each mismatch sample).
