# Capacitor unit, switch and bank driver

## Capacitor unit

`cap_unit p n vctrl vss` is one differential unit of an integrator capacitor, 0.74 pF at tt, half MIM and half MOS varactor at vctrl = 1.65 V with p and n at the 1.2 V trip point.

| Part | Size | Differential C at 1.65 V, tt |
|---|---|---|
| MIM | two anti-parallel cap_cmim, 11.09 x 11.09 um each | 0.37 pF |
| Varactor | three sg13_hv_svaricap, w = 9.74 um, l = 0.8 um, Nx = 10, 10 and 9 | 0.37 pF |

To rescale the unit, change the MIM side and the number of varactor fingers together, so that the two halves stay equal.
The varactor's capacitance comes from the model, not from the process specification's 35.3 fF/um2.
The varactor model is in sg13g2_svaricaphv_mod.lib, which cornerMOShv.lib includes in every mos_* section, and cap_cmim comes with cornerCAP.lib, so the sign-off header needs no extra include.

## Measured C(vctrl)

benches/cap_unit.sp drives p and n differentially around 1.2 V, sweeps vctrl from 0.3 to 3.0 V in 0.1 V steps, and reads C = Im(I)/(2 pi f V) at 100 kHz and 2.5 MHz; both frequencies give the same value.
It counts 0.15 unit of untuned node parasitics at code 0, so fine_ratio_code0 = (3.5 cmax + 0.15 cu)/(3.5 cmin + 0.15 cu).
The figures below come from `signoff sim signoff/complex_filter.toml cap_unit --corner tt,slow_cold,fast_hot`.

| Corner | cu_pf | cmax_pf (0.3 V) | cmin_pf (3.0 V) | ratio | varactor_share | fine_ratio_code0 |
|---|---|---|---|---|---|---|
| tt | 0.742 | 0.964 | 0.620 | 1.555 | 0.498 | 1.528 |
| slow_cold | 0.772 | 0.988 | 0.655 | 1.509 | 0.470 | 1.485 |
| fast_hot | 0.711 | 0.942 | 0.588 | 1.603 | 0.528 | 1.573 |

The longest gate, l = 0.8 um, meets the 1.29 tuning ratio of the bank step at every corner, with the least margin at slow_cold.
The varactor capacitance depends on vctrl minus the output common mode, so a different trip point shifts the curve along vctrl.
A run of the same bench with the plates at 0.93 V (an n-skewed unit that was tried and rejected) gave a ratio of 1.54 at tt, so the ratio hardly depends on the trip point.
The figures are small-signal values; a large differential swing on p and n averages C(V) over the swing and narrows the ratio somewhat.

Above about 50 C, the varactor's well diode needs a workaround in every bench where vctrl has a source resistance (doc/failure_varactor_well_nan.md).

## Group switch

`cap_switch p n up un sel selb ref vdd vss` joins one unit's plates up and un to the integrator nodes p and n.
A group of 1, 2 or 4 units gets 1, 2 or 4 instances.
Each side has a transmission gate of a 48 um nmos and a 12 um pmos, both 0.45 um long, with the integrator node on the inner drains.
Minimum transmission gates hold up and un at ref (cmref, the trip point) while sel is low, so that joining a group moves no charge.
At the trip point the pmos has little overdrive, so the nmos sets the on-resistance and the pmos is kept small.

benches/cap_switch.sp reports the figures below at ref = 1.2 V (`signoff sim signoff/complex_filter.toml cap_switch --corner tt,slow_cold,fast_hot`).
Parasitics are per plate, per unit, at 2.5 MHz; in units they are half the per-plate value over 1 pF.

| Corner | ron_ohm | tau_ns (ron x 2 pF) | con_ff | coff_ff | con_units | coff_units |
|---|---|---|---|---|---|---|
| tt | 47.8 | 0.096 | 150 | 22.9 | 0.075 | 0.011 |
| slow_cold | 45.9 | 0.092 | 146 | 23.1 | 0.073 | 0.012 |
| fast_hot | 49.0 | 0.098 | 162 | 22.7 | 0.081 | 0.011 |

## Bank driver

`bank_driver bank sel selb vdd vss` is a chain of three hv inverters: a small input stage, a 40/100 um stage that gives sel, and a 20/50 um stage from sel that gives selb.
It drives the switches of all eight integrators on the largest bit, 32 cap_switch cells.
The selb edge follows sel by a few hundred picoseconds, so the hold gates and the main gates overlap briefly when the bank code changes.

The function bench prints the largest gate-oxide voltages of the bank path.
The bank driver inverters see the full supply across their gate oxide, 3.475 V at fast_hot in the sign-off run, which is 5 % above the kit's 3.3 V rating at 27 C; a rail-to-rail inverter on this supply cannot avoid that.
In the function bench runs of the first cut (common-mode ratio 0.65), the capacitor switches stayed at or below 2.65 V at every corner.
