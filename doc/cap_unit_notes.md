# Capacitor unit, switch and bank driver

## Capacitor unit

`cap_unit p n vctrl vss` is one 1 pF differential unit of an integrator capacitor, half MIM and half MOS varactor at vctrl = 1.65 V with p and n at 1.6 V.

| Part | Size | Differential C at 1.65 V, tt |
|---|---|---|
| MIM | two anti-parallel cap_cmim, 12.85 x 12.85 um each | 0.50 pF |
| Varactor | three sg13_hv_svaricap, w = 9.74 um, l = 0.8 um, Nx = 10 | 0.50 pF (0.166 pF each) |

To rescale the unit, change the MIM side and the number of varactor lines together, so that the two halves stay equal.
The varactor's differential capacitance comes from the model, not from the process specification's 35.3 fF/um2: one varactor of the largest size gives 166 fF between G1 and G2 at a gate-to-well voltage of -0.05 V.
Each varactor also carries about 16 fF of fixed G1 to G2 coupling, which is part of the varactor half and does not tune.

The varactor model is in sg13g2_svaricaphv_mod.lib, which cornerMOShv.lib includes in every mos_* section, and cap_cmim comes with cornerCAP.lib, so the sign-off header needs no extra include.

## Measured C(vctrl)

benches/cap_unit.sp drives p and n differentially around 1.6 V, sweeps vctrl from 0.3 to 3.0 V in 0.1 V steps, and reads C = Im(I)/(2 pi f V) at 100 kHz and 2.5 MHz; both frequencies give the same value.
It counts 0.15 unit of untuned node parasitics at code 0, so fine_ratio_code0 = (3.5 cmax + 0.15 cu)/(3.5 cmin + 0.15 cu).
The figures below come from that deck with `signoff sim` on the schematic, at the corners of signoff/complex_filter.limits.toml.

| Corner | cu_pf | cmax_pf (0.3 V) | cmin_pf (3.0 V) | ratio | varactor_share | fine_ratio_code0 |
|---|---|---|---|---|---|---|
| tt | 0.999 | 1.124 | 0.774 | 1.452 | 0.500 | 1.429 |
| slow_cold | 1.043 | 1.158 | 0.821 | 1.410 | 0.474 | 1.389 |
| fast_hot | 0.956 | 1.091 | 0.726 | 1.503 | 0.529 | 1.476 |

The longest gate, l = 0.8 um, already meets the required tuning ratio of 1.29 at every corner, with the least margin at slow_cold, so no other gate length or varactor shape was tried.
The varactor capacitance depends only on vctrl minus the output common mode, so a different common mode shifts the curve along vctrl.

## Dependence on the output common mode

The unit keeps its sizes and only the p and n bias moves; the runs are benches/cap_unit.sp with `.param vcm` changed, on the same models and corners.

| Common mode (V) | cu_pf tt | ratio tt | fine_ratio_code0 tt | ratio slow_cold | fine_ratio_code0 slow_cold |
|---|---|---|---|---|---|
| 1.1 | 0.860 | 1.468 | 1.447 | 1.431 | 1.411 |
| 1.2 | 0.881 | 1.471 | 1.448 | 1.430 | 1.410 |
| 1.3 | 0.908 | 1.469 | 1.446 | 1.426 | 1.406 |
| 1.4 | 0.939 | 1.465 | 1.442 | 1.422 | 1.401 |
| 1.5 | 0.970 | 1.459 | 1.436 | 1.417 | 1.396 |
| 1.6 | 0.999 | 1.452 | 1.429 | 1.410 | 1.389 |
| 1.7 | 1.023 | 1.444 | 1.421 | 1.402 | 1.381 |

The ratio changes by less than 2 % over the range, so you can pick the transconductor trip point for other reasons.
The unit capacitance at vctrl = 1.65 V moves by about 3 % for each 0.1 V of common mode, which shifts the centre frequency and uses up part of the vctrl range.
The figures are small-signal values; a large differential swing on p and n averages C(V) over the swing and narrows the ratio somewhat.

## Group switch

`cap_switch p n up un sel selb ref vdd vss` joins one unit's plates up and un to the integrator nodes p and n.
A group of 1, 2 or 4 units gets 1, 2 or 4 instances.
Each side has a transmission gate of a 48 um nmos and a 12 um pmos, both 0.45 um long, with the integrator node on the inner drains.
Minimum transmission gates hold up and un at ref while sel is low, so that joining a group moves no charge.

At 1.6 V the pmos has little overdrive and adds only a few percent of conductance, so it is kept small to save parasitic capacitance.
The nmos alone sets the on-resistance, which rises steeply with the trip point: if you move ref above about 1.63 V, widen the nmos.

benches/cap_switch.sp reports the figures below at ref = 1.6 V.
Parasitics are per plate, per unit, at 2.5 MHz; in units they are half the per-plate value over 1 pF.

| Corner | ron_ohm | tau_ns (ron x 2 pF) | con_ff | coff_ff | con_units | coff_units |
|---|---|---|---|---|---|---|
| tt | 70.6 | 0.141 | 171 | 22.1 | 0.086 | 0.011 |
| slow_cold | 86.9 | 0.174 | 167 | 22.4 | 0.084 | 0.011 |
| fast_hot | 64.7 | 0.129 | 176 | 21.9 | 0.088 | 0.011 |

At slow_cold, ron_ohm over ref is 42 at 1.1 V, 52 at 1.3 V, 71 at 1.5 V and 113 at 1.7 V.
With all seven units off at code 0, the switches add about 0.08 unit to the fixed part of the node, inside the 0.15 unit counted above.
With all seven on at code 7 they add about 0.6 unit, which scales every bank step by the same 8 %.

## Bank driver

`bank_driver bank sel selb vdd vss` is a chain of three hv inverters: a small input stage, a 40/100 um stage that gives sel, and a 20/50 um stage from sel that gives selb.
It drives the switches of all eight integrators on the largest bit, 32 cap_switch cells, about 5.5 pF in all as judged from the supply charge per cycle.
In a transient into 32 cap_switch cells with 2 ns input edges, sel and selb switch with 10 to 90 % edges under 0.9 ns and a delay under 1.5 ns at all three corners.
The selb edge follows sel by a few hundred picoseconds, so the hold gates and the main gates overlap briefly; that only matters when the bank code changes.

Every switch gate sees at most vdd minus the plate voltage, under 2 V.
The inverters themselves see the full supply across their gate oxide, 3.465 V at fast_hot, which is 5 % above the 3.3 V rating; a rail-to-rail inverter on this supply cannot avoid that.
