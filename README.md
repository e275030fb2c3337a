# Complex band-pass filter for a low-IF IEEE 802.15.4 receiver

This IP is the channel and image-rejection filter that follows the quadrature mixers of a low-IF IEEE 802.15.4 receiver on IHP SG13G2.
It is a fully differential, fourth-order complex band-pass gm-C filter with eight integrators.
It passes a 2.4 MHz channel centred on +2.5 MHz with 10 dB of gain and rejects the image at -2.5 MHz.
Every transconductor is an array of one Nauta six-inverter unit of sg13_hv devices on a fixed 3.3 V rail.
The preamp gives 9 and the biquads 2/3 and 3/5, and both biquads damp their second node, which keeps their noise off the output at the centre.
The centre frequency is tuned by the capacitors only, with a 3-bit bank for coarse steps and MOS varactors on one control voltage (vctrl) for the fine range.

## Block diagram

```
 inI --> preamp I (x9)  --> biquad1 I (x2/3) --> biquad2 I (x3/5) --> outI
                              | crossing gm |      | crossing gm |
 inQ --> preamp Q (x9)  --> biquad1 Q (x2/3) --> biquad2 Q (x3/5) --> outQ

 bank[2:0] --> bank_driver --> cap_switch of every cap_bank
 vctrl -----> varactor wells of all eight integrators
 cmref <----- trip-point reference (hold level of idle capacitor groups)
```

biquad1 has its poles at 0.9471 MHz and Q 0.6188, and biquad2 at 1.3839 MHz and Q 2.1829, both shifted to 2.5 MHz by the crossing arrays.
biquad1 is drawn (layout/biquad1.py, doc/biquad1_layout.png) and every filter row is judged with its extracted netlist in place; the preamps, biquad2, the bank drivers and the reference stay schematic, with estimated wire loads taken from the drawn core.
The design reasons are in doc/design_notes.md.

## Ports

| Port | Direction | Description |
|---|---|---|
| inip, inin, inqp, inqn | input | I and Q differential inputs, common mode at cmref, from a 1 kOhm per pin source |
| outip, outin, outqp, outqn | output | I and Q differential outputs, rated load 0.5 pF per pin |
| vctrl | input | varactor control, 0.3 to 3.0 V, from a 10 kOhm source |
| bank0, bank1, bank2 | input | coarse tuning code, binary, 3.3 V CMOS levels |
| cmref | output | trip-point reference, about 1.19 V at tt; bias the driving stage's output common mode to it |
| vdd, vss | supply | 3.135 to 3.465 V, -40 to 85 C |

The signal side is the input where Q lags I by 90 degrees.
The centre is set by a tuning search that picks the bank code and vctrl, as a master tuning loop would.
Tune at the lowest code that reaches 2.5 MHz: where two codes reach it, the lower one holds vctrl lower, nearer the steepest part of the varactors' C(V), and IM3 at -40 C is about 2 dB better there (doc/design_notes.md, IM3 at cold).

## Results

Every figure below but those of the two model rows comes from the extracted first biquad (the kit's KLayout deck for the devices, Magic for the wiring capacitance) with the rest of the filter as schematic (transistors with junction areas and estimated wire loads).
They are from one CI run, `.ci/run` in a fresh clone with an empty HOME on 2026-12-24 (CI=true, commit b4a6f35), which ran `signoff run signoff/complex_filter.toml` and `signoff run signoff/biquad1.toml` on this design.
Each is the worst case over the corners tt, slow_cold and fast_hot, their temperatures where the row asks for them, and 8 mismatch samples for image rejection and offset.
The datasheet (doc/datasheet.md) gives the figures of the same run per corner, each with its source.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| tuning, centre error after tuning | 3 % max | 0.11 % | tt, -40 C |
| fine_range | 1.29 min | 1.333 | slow_cold |
| gain at 2.5 MHz | 8.5 to 11.5 dB | 10.13 to 10.42 dB | all corners |
| image rejection, mismatch, no trim | 30 dB min | 32.1 dB | slow_cold, sample 3 |
| attenuation at 7.5 MHz | 30 dB min | 54.8 dB | slow_cold |
| input-referred noise, 1.3 to 3.7 MHz | 80 uVrms max | 64.5 uVrms | fast_hot |
| IM3, 2 x 15 mV tones | -35 dBc max | -35.09 dBc | slow_cold |
| power | 7.5 mW max (tt) | 7.41 mW | tt |
| function_typical, gain from a supply ramp | 8.5 to 11.5 dB | 10.22 dB | tt |
| function, rejection from a supply ramp | 30 dB min | 50.3 dB | fast_hot |
| common-mode settling, preamp, biquad1, biquad2 | 500 ns max | 8.8, 28.9, 34.7 ns | fast_hot |
| common-mode overshoot | 20 % max | 2.8 % | fast_hot |
| start-up after a supply ramp | 10 us max | 6.1 us | fast_hot |
| biquad1_tuning, the drawn biquad alone | 3 % max | 0.11 % | slow_cold, 85 C |
| noise_hot (project row), noise at 85 C and 3.135 V | 80 uVrms max | 79.61 uVrms | slow_cold, 85 C |
| gain_temps (project row), gain at -40, 27 and 85 C | 8.5 to 11.5 dB | 9.61 to 10.71 dB | slow_cold 85 C, fast_hot -40 C |
| im3_cold (project row), IM3 at -40 C and 3.465 V | -35 dBc max | -36.21 dBc | tt |
| im3_cold_low (project row), IM3 at -40 C and 3.135 V | -35 dBc max | -34.41 dBc, unmet, pending | tt |
| tuning_gap (project row), worst gap | 3 % max | 0 % | every corner |
| startup_hot (project row), start-up at 85 C and 3.135 V | 10 us max | 7.16 us | tt, 85 C |
| image rejection stretch | 40 dB | 32.1 dB, unmet | slow_cold, sample 3 |
| offset stretch | 10 mV | 10.25 mV, unmet | tt, sample 8 |
| model_agreement, the model's gain against the transistors' | 0.5 dB max | 0.053 dB (model) | fast_hot |
| model_gain (project row), the model's own gain | 8.5 to 11.5 dB | 10.18 to 10.47 dB (model) | all corners |
| logic_bench, the controller's self-checking bench | 0 failures | 0 of 2691 checks | tt (Icarus) |
| logic_reset, unknown outputs after reset | 0 | 0 (RTL and kit cells) | tt (Icarus) |
| flow_violations, routed controller | 0 | 0 | stock OpenROAD flow |
| flow_slack_slow, flow_slack_fast, 5 % derate | 0 ns min | 0.466, 0.197 ns (hold) | slow, fast |
| dac_window_bottom, dac_window_top (project rows) | 0.3 to 3.0 V | 0.309 to 2.987 V | slow_cold, fast_hot |
| dac_step (project row), densest DAC step | 16 mV max | 15.2 mV | fast_hot |
| dac_hold (project row), slow string in hold | 11 uA max | 10.1 uA | fast_hot |
| dac_hold_dip (project row), vctrl during a search in hold | 1 mV max | 0.27 mV | fast_hot |
| shifter_rest, shifter_rest_unpowered (project rows) | 0.3 V max | 0.022 V | tt |
| power_good_rest, power_good_trip (project rows) | 0.12 V, 3.135 V max | 0.004 V, 2.88 V | slow_cold |
| tracking (project row), master over filter against its typical ratio | 0.5 % max | 0.45 % | slow_cold, 85 C (run of commit bb4905c) |

complex_filter signs off OPEN: every row of the specification is met at its corners, and what fails is listed in signoff/pending, namely im3_cold_low (IM3 at -40 C and 3.135 V, unmet after three recorded attempts) and loop_tuning, the on-chip tuning loop closed on transistors, whose master oscillator and top-level ports are not joined yet. The controller's bench, reset test and flow rows are met. noise_hot, IM3 at slow_cold and power are met with small margins (0.39 uVrms, 0.09 dB and 0.09 mW); doc/attempts gives the noise and IM3 attempts.
biquad1 signs off PASS. The drawn core passes DRC with zero errors and matches in LVS (the check reports 1240 matched devices; the extracted netlist holds 1496), on 0.123 mm2; the five planted faults are caught (three in circuits, one of which moves the model's gain, one in the layout and one in the controller).
`make layout` extracts every integrator node at 516 to 542 fF of wiring, with p and n within 1.4 fF and I and Q within 2.2 fF on every pair (design notes, Extracted wiring).
The passband ripple from 1.3 to 3.7 MHz reads 0.60 to 1.20 dB over the nine tuning points of the same run (1.20 dB at tt, 85 C, code 0, vctrl 0.37 V), against a goal of 1 dB, because the second biquad's output integrator tilts the band against the preamp's output pole.
The 40-sample mismatch record (`make mismatch` of 2026-12-24 on this design) gives image rejection with a mean of 40.5, 39.3 and 41.4 dB and a worst of 32.1, 30.3 and 32.8 dB at tt, slow_cold and fast_hot, and an offset with a worst of 10.6, 9.9 and 11.4 mV (doc/design_notes.md, Mismatch record).
### Margins over the whole operating range

The specification's range is every process with 3.135 to 3.465 V and -40 to 85 C.
The table gives each binding row's worst figure found over that range on the design as it stands, with its point and the run that made it.
The range record is `make -j3 range` of 2026-12-24 (design notes, Whole operating range), which runs the response, noise and im3 benches at every process at -40 and 85 C with 3.135 and 3.465 V, and cm_step and startup at ss and ff at the same points.

| Row | Limit | Worst figure | Margin | Point | Run |
|---|---|---|---|---|---|
| IM3 | -35 dBc max | -34.41 dBc, unmet | -0.59 dB | tt, -40 C, 3.135 V | `make range` |
| IM3 at -40 C and 3.465 V (im3_cold) | -35 dBc max | -36.21 dBc | 1.21 dB | tt | `make range` |
| noise | 80 uVrms max | 79.61 uVrms | 0.49 % | ss, 85 C, 3.135 V | `make range` |
| power | 7.5 mW max | 7.41 mW | 1.2 % | tt | IM3 attempt 2 |
| gain | 8.5 to 11.5 dB | 9.61 to 10.71 dB | 0.79 dB | ff, -40 C, 3.465 V | `make range` |
| image rejection, 8 samples | 30 dB min | 32.10 dB | 2.1 dB | slow_cold, sample 3 | IM3 attempt 2 |
| image rejection, 120 samples | 30 dB min | 30.29 dB | 0.29 dB | slow_cold, sample 27 | `make mismatch` |
| centre error | 3 % max | 0.12 % | 2.88 % | tt, -40 C, 3.465 V | `make range` |
| attenuation at 7.5 MHz | 30 dB min | 53.4 dB | 23.4 dB | ff, -40 C, 3.465 V | `make range` |
| common-mode settling | 500 ns max | 34.7 ns | 93 % | ff, 85 C, 3.465 V, biquad2 | `make range` |
| start-up | 10 us max | 7.84 us | 22 % | ss, 85 C, 3.465 V | `make range` |

The margin goals (IM3 1 dB, noise 3 %, power 2 %, worst of 120 samples 2 dB, 40-sample mean 40 dB, ripple 1 dB) are listed in signoff/pending while unmet and gate nothing.

The real-number model (model/complex_filter.sv, doc/model.md) takes its parameters from block simulations at each corner and agrees with the transistors' gain within 0.059 dB at every corner against the 0.5 dB limit; its long records are in doc/records.md. Its IM3 at 15 mV per tone reads 0.38 dB above the transistors' at tt and 0.52 dB above at tt, -40 C and 3.465 V (model and im3 bench runs of 2026-12-24, doc/model.md), and `make im3-split` splits it by mechanism and by section. Its Monte Carlo's mean rejection reads 2 dB above the 40-sample record, which signoff/pending lists.
doc/datasheet.md gives every figure per corner with its source and the tuning table.
Every open item is listed in signoff/pending, which CI prints.

## Required tools

You need ngspice, Tcl 8.6, GNU make, KLayout, Magic, Icarus Verilog (for the real-number model and the controller's benches), Yosys and OpenROAD with the OpenROAD flow scripts under FLOW_HOME (for the controller's reset test on the kit's cells and its flow), Python 3 with the klayout module (for the kit's LVS deck), the IHP SG13G2 PDK under PDK_ROOT and the sign-off command `signoff`.
`make plots` also needs gnuplot with the pngcairo terminal (Debian package gnuplot-nox).
KLayout has no Tcl binding, so the drawing script of the core is KLayout Python with the kit's PCells; every other script is Tcl.
Only a `signoff run` that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in signoff/pending.

## Running

| Command | What it does |
|---|---|
| `make test` | all of CI: the measurement tests, the drawn core, then `signoff run` on signoff/complex_filter.toml and signoff/biquad1.toml |
| `make test-measure` | the measurement tests alone, in seconds |
| `make layout` | draws biquad1 into build/layout/biquad1.gds and writes its extracted netlist, build/layout/biquad1.spice |
| `make curves` | the transistor runs behind the datasheet curves, outside CI, each in its own folder under build/curves/ |
| `make plots` | runs `make curves` where it is out of date, then redraws doc/biquad1_layout.png (layout/plot.py) and the curve plots (doc/plots.tcl) |
| `make sim BENCH=name CORNER=tt` | one bench at one corner, on the extracted core |
| `make sensitivity` | the mismatch sensitivity of image rejection at tt on the extracted core, outside CI |
| `make monte-carlo` | the model Monte Carlo of image rejection against the transistor samples, outside CI |
| `make range` | the response, noise and im3 benches at every process with -40 and 85 C and 3.135 and 3.465 V, and cm_step and startup at ss and ff at the same points, outside CI; run it as `make -j6 range`, and benches/range_record.tcl prints the table with each figure's worst point |
| `make mismatch` | the response and offset benches with 40 mismatch samples at each corner, outside CI |
| `make records` | the model's records of IM3 against tone level, centre sensitivity to vctrl and vdd, blocker SFDR and the IM3 split, with the signoff runs that they need, outside CI; it prints their tables into build/records/tables.md, from which doc/records.md takes its figures |
| `make im3-split` | the model's IM3 at tt split by mechanism and by section, outside CI |

The test command of this project is `make test`, and .ci/run calls it.
Every filter bench runs on the extracted core. The `--schematic` option of `signoff sim` serves the block benches alone (gm_unit, cap_unit, cap_switch): the neighbours of the first biquad carry wiring estimates taken from its extraction, so a whole filter with a schematic first biquad does not meet at its section boundaries.
A whole CI run (.ci/run in a fresh clone with an empty HOME on 2026-12-24, commit bb4905c, on an otherwise idle machine) took 1450 s of wall time and 144.5 CPU minutes (user 139.4, system 5.1) on 8 cores, inside the 30-minute and 200 CPU-minute budget; the rows compared with the results table (tuning, im3, im3_cold, noise_hot, power, gain_temps) read within 0.01 dB, 0.01 uVrms and 0.001 % of it. Each filter bench's tuning search runs in one ngspice session, which took most of the saving. Expect about 80 minutes on 2 cores.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuit/ | one SPICE subcircuit a file, with the reason for each size beside the device; circuit/dac.tcl writes the DAC's netlist |
| layout/ | the drawing script of biquad1, the generator of its extracted netlist and the picture script |
| benches/ | block decks and the filter's Tcl command benches; benches/lib/filter.tcl holds the fixture, the netlist reader, the runner and the tuning call |
| measure/ | measurement code: centre, gain, rejection, attenuation, ripple, noise, IM3, settling and the tuning search |
| tests/ | tests of the measurement code with their cases in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the two configurations, the copies of the locked limits and the pending list |
| model/ | the real-number model of the filter and its testbench |
| logic/ | the tuning controller tune_ctrl in SystemVerilog, its self-checking bench around a model master, its reset test and its OpenROAD flow script with settings in logic/flow/ |
| doc/ | the datasheet and its plots with their generator (doc/plots.tcl), the model guide, the records, design notes, crossing runs, the design review table and the notes on design failures |
