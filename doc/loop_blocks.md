# Tuning loop blocks

The on-chip master tuning loop reaches the filter through four small analog blocks on the 3.3 V rail.
The DAC sets vctrl and the master's varactor wells, one level shifter per controller output lifts it from vdd_logic to 3.3 V, the power-good detector holds the controller in reset until the 3.3 V rail is up, and a bank select ahead of each bank driver chooses between the bank pins and the controller's applied code.
Each block is a subcircuit in circuit/ with a plain deck bench in benches/. The level shifter, the power-good detector and the bank select are written by hand, and circuit/dac.tcl writes circuit/dac.spice (`tclsh circuit/dac.tcl > circuit/dac.spice`), because the string's 128 resistors follow a plan of step regions; edit the script, not the netlist.
They are schematics with junction areas on every transistor and no wire loads yet.

## DAC

`dac` (circuit/dac.spice) is a string of 128 taps with two binary tap trees on it.
The trial tree drives the master's wells alone, and the applied tree drives the filter's vctrl node through a transmission gate that is closed while self_tune and apply are both high.
A minimum hv NAND of the two and an inverter drive that gate from the rail.
Both trees are seven levels of hv transmission gates, the least significant bit at the string, and every select input takes its true and complement 3.3 V levels from a level shifter.

The slow string is 376 kOhm of rppd and stays on all the time, drawing 8.8 uA at 3.3 V.
While fast is high, a second string of the same ratios and a twentieth of the resistance joins it at every fourth tap, so that a trial step settles in about 2 us and vctrl follows the applied tap in about 10 us.
With fast low, the foot switch of the fast string opens and the string floats at vdd, so it draws nothing in hold.

The taps hang from vdd, so they move with the supply.
The end resistors put the bottom tap at 0.0985 and the top tap at 0.862 of vdd, which keeps every tap inside 0.3 to 3.0 V from 3.135 to 3.465 V.
Note that the DAC therefore spans 0.309 to 2.702 V at 3.135 V, narrower than the 0.3 to 3.0 V over which the fine range of the filter is judged.

The steps follow the slope of the varactors' C(vctrl).
That slope was taken from cap_unit at the three corners and scaled to the centre shift of the datasheet (Sensitivity and blockers, 558 Hz/mV at slow_cold and 1.24 V), which puts the steepest point near 1.45 V at about 780 Hz/mV.
There, 0.5 % of 2.5 MHz is 16 mV, so the string is dense from 0.89 to 1.91 V and coarser where the varactors flatten out.
The steps allow for a shift of the curve by 0.15 V with the trip point and for 5 % of supply.

| Taps | Step at 3.3 V | Span at 3.3 V |
|---|---|---|
| 0 to 8 | 42.2 mV | 0.325 to 0.663 V |
| 8 to 18 | 22.8 mV | 0.663 to 0.891 V |
| 18 to 88 | 14.5 mV | 0.891 to 1.906 V |
| 88 to 115 | 17.6 mV | 1.906 to 2.381 V |
| 115 to 127 | 38.7 mV | 2.381 to 2.844 V |

| Port | Direction | Description |
|---|---|---|
| trial | output | trial tap, to the master's wells (about 30 pF) |
| vctrl | output | applied tap through the vctrl switch, to the filter's wells (about 160 pF) |
| t6 to t0, tb6 to tb0 | input | trial tap code and its complement, 3.3 V levels, t0 the least significant bit |
| a6 to a0, ab6 to ab0 | input | applied tap code and its complement, 3.3 V levels |
| fast, fastb | input | fast string on while fast is high, with its complement |
| self_tune | input | closes the vctrl switch while high together with apply, 3.3 V level |
| apply | input | from the controller, low while a search runs, which opens the vctrl switch, 3.3 V level |
| vdd, vss | supply | 3.3 V rail |

benches/dac.sp reads every tap on the string in hold, checks both trees at codes that drive every bit both ways, and then steps the trees with the fast string on.
The trial tree steps from code 0 to 64 into 30 pF, the applied tree then steps from 0 to 64 into 160 pF, and the trial tree steps from 0 onto the applied tap.
Last, apply falls, and the trial tree steps from 64 to 0 and back onto the applied tap with the switch open.
The loads are MIM capacitors of the wells' capacitance near mid-scale, because the varactors themselves make the run four times as long.
Settling is to 0.1 % of each step.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| bottom tap (tap_bottom_v) | 0.325 V | 0.309 V | 0.341 V |
| top tap (tap_top_v) | 2.844 V | 2.702 V | 2.987 V |
| largest step, 0.89 to 1.91 V at 3.3 V (step_dense_mv) | 14.5 mV | 13.8 mV | 15.2 mV |
| largest step below 1.65 V (step_below_mv) | 42.2 mV | 40.1 mV | 44.3 mV |
| largest step above 1.65 V (step_above_mv) | 38.7 mV | 36.7 mV | 40.6 mV |
| smallest step (step_min_mv) | 14.5 mV | 13.8 mV | 15.2 mV |
| hold current (hold_ua) | 8.79 uA | 7.67 uA | 10.14 uA |
| current with the fast string on (run_ua) | 185 uA | 161 uA | 212 uA |
| tap shift with the fast string on (fast_offset_mv) | 0.10 mV | 0.69 mV | 0.68 mV |
| trial step into 30 pF (trial_settle_us) | 2.23 us | 2.54 us | 1.89 us |
| applied step into 160 pF (applied_settle_us) | 9.72 us | 10.97 us | 8.38 us |
| trial step onto the applied tap (shared_settle_us) | 6.16 us | 7.14 us | 5.20 us |
| largest excursion of vctrl while the trial tree steps (vctrl_dip_mv) | 94.0 mV | 95.5 mV | 93.6 mV |
| trial step onto the applied tap, switch open (open_settle_us) | 1.77 us | 1.98 us | 1.54 us |
| largest excursion of vctrl from the switch's opening to the end, switch open (hold_dip_mv) | 0.18 mV | 0.11 mV | 0.27 mV |

At tt with the supply at its ends (`--at vdd=3.135,3.465`), the taps span 0.309 to 2.702 V at 3.135 V and 0.341 to 2.987 V at 3.465 V.

The applied tree and the trial tree share the string, so while the switch is closed the 160 pF on vctrl takes part in every trial step.
A trial step onto the tap that holds vctrl shares the master's 30 pF with it, and both recover through the string together.
That step takes 5.2 to 7.1 us instead of about 2 us, and vctrl moves by about 95 mV meanwhile, which at 558 Hz/mV would move the centre of a filter in use by about 2 %.
The controller therefore holds apply low while a search runs (doc/tune_ctrl.md), and vctrl holds its charge on the filter's wells.
With the switch open, the same trial step settles in 1.5 to 2.0 us, and vctrl moves by at most 0.27 mV, which includes the charge that the opening switch leaves on it.
The bench's loads are MIM capacitors without leakage, so the droop of the wells' junctions over a search in hold is not in that figure.

## Level shifter

`level_up` (circuit/level_up.spice) lifts one controller output from vdd_logic to 3.3 V.
It is a cross-coupled pair of long hv pmos loads over 4 um hv pull-downs, whose gates swing only to vdd_logic, and an inverter on each side gives the outputs.
A keeper nmos on one side of the latch pulls that side low as soon as the other side rises.
The latch therefore powers up in its off state (out low, outb high) whenever the pull-downs are dead, which is the case while vdd_logic is at 0 V, in whichever order the rails rise.
The keeper never fights an input edge, because the node that drives its gate is already low whenever its own node must rise.

| Port | Direction | Description |
|---|---|---|
| in | input | controller output, vdd_logic level |
| out | output | in at 3.3 V, low at rest |
| outb | output | complement of out, high at rest |
| vdd, vdd_logic, vss | supply | 3.3 V rail, logic rail, ground |

## Power-good

`power_good` (circuit/power_good.spice) holds the controller in reset while the 3.3 V rail is low.
A 5 MOhm rhigh divider drives the gate of a long hv nmos against a 2.5 MOhm rppd load, and an inverter turns its drain into good on the 3.3 V rail.
At this overdrive the nmos current hardly moves with temperature, and rppd holds the load current within 10 % over process, so the trip moves far less than a threshold-voltage detector's would.
Once good is high, an nmos shorts 4 % of the divider, which gives about 0.17 V of hysteresis.
An hv inverter on vdd_logic and an lv output stage bring good down to the logic rail.
The pull-up of the output stage is fed through an hv nmos whose gate is good, so pg stays low while vdd is at 0 V even before vdd_logic is high enough for the hv inverter.
The block draws 1.5 to 2.4 uA from vdd.

| Port | Direction | Description |
|---|---|---|
| pg | output | high while the 3.3 V rail is good, vdd_logic level |
| vdd, vdd_logic, vss | supply | 3.3 V rail, logic rail, ground |

## Shifter and power-good bench

benches/shifters.sp gives each case its own level shifter and power-good, with each shifter output loaded by 1 pF (one level of a tap tree) and pg by 50 fF.
In case A vdd_logic stays at 0 V while vdd rises in 1 us, and in case B vdd stays at 0 V while vdd_logic rises in 1 us.
In case C vdd_logic is up, vdd rises over 100 us for the rising trip of pg, the shifter's input pulses from two logic inverters, and vdd falls over 100 us for the falling trip.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| case A, highest out (out_a_max_v) | 0.022 V | 0.018 V | 0.014 V |
| case A, lowest outb once vdd is up (outb_a_min_v) | 3.300 V | 3.135 V | 3.465 V |
| case A, highest pg (pg_a_max_v) | 1.3 mV | 3.6 mV | 1.9 mV |
| case B, highest out and outb (out_b_max_v, outb_b_max_v) | 0.07 mV | 0.09 mV | 0.04 mV |
| case B, highest pg (pg_b_max_v) | 7.5 mV | 10.8 mV | 5.9 mV |
| pg rising trip (pg_rise_v) | 2.739 V | 2.877 V | 2.628 V |
| pg falling trip (pg_fall_v) | 2.565 V | 2.689 V | 2.469 V |
| power-good current (pg_ua) | 1.84 uA | 1.46 uA | 2.40 uA |
| shifter idle current (shift_pa) | 2.0 pA | 0.02 pA | 252 pA |
| shifter delay, rising and falling (delay_rise_ns, delay_fall_ns) | 2.1, 4.9 ns | 2.8, 5.2 ns | 1.7, 4.8 ns |

The trip must stay below 3.135 V wherever process and resistors cross, or pg never rises at the low supply.
Two extra corners cross them at the low and high supply, each at -40 and 85 C.
A slow die with bcs resistors at 3.135 V trips at 3.027 V (falling 2.847 V), and a fast die with wcs resistors at 3.465 V at 2.444 V (falling 2.276 V).
With 8 mismatch samples at tt the rising trip lies between 2.718 and 2.771 V, and every output rests off.

## Bank select

`bank_mux` (circuit/bank_mux.spice) feeds one bank driver.
While self_tune is high it passes the controller's applied bit, and while self_tune is low it passes the bank pin.
It is three hv NAND gates and an inverter for the complement of self_tune, so its output is driven from the rail whichever input it passes.
The master's two cap_banks take the trial bits directly and need no select.

| Port | Direction | Description |
|---|---|---|
| bank | input | bank pin, 3.3 V CMOS |
| applied | input | applied bank bit from a level shifter, 3.3 V |
| self_tune | input | selects applied while high, 3.3 V CMOS |
| out | output | to the bank driver's input |
| vdd, vss | supply | 3.3 V rail, ground |

benches/bank_mux.sp loads the select with a bank driver and holds the input that is not selected at the opposite level.
Both selections pass the right level to within 0.14 uV of the rails at every corner.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| applied to out, rising and falling (applied_rise_ns, applied_fall_ns) | 0.21, 0.21 ns | 0.21, 0.22 ns | 0.21, 0.20 ns |
| bank to out, rising and falling (bank_rise_ns, bank_fall_ns) | 0.23, 0.22 ns | 0.24, 0.23 ns | 0.23, 0.21 ns |

## Runs

Every figure above comes from `signoff sim signoff/complex_filter.toml BENCH --corner CORNER --samples 0`, run on 2026-12-24 with the four cells and three benches of this page in the configuration.
The supply points come from the same command with `--corner tt --at vdd=3.135,3.465`, and the mismatch figures from `--corner tt --samples 8`.
The DAC's figures at the three corners are from runs made after its apply input was added, and its supply points from a run before, which measures only the string's taps.
The crossings were run with two extra corners in the configuration, ss with bcs resistors at 3.135 V and ff with wcs resistors at 3.465 V, each with `--at temp=-40,85`.
The resistor crossings of the DAC were not run, because its taps are ratios of one material.

In hold at tt the DAC and power-good draw 35.1 uW from the 3.3 V rail (8.79 and 1.84 uA).
During a run the fast string adds 0.6 mW (185 uA at tt).
The gates of the fast string's foot switch and of every inverter see the full rail, 3.465 V at fast_hot, as the bank driver's do.
The tap trees' gates stay within 3.2 V, because the taps stay inside 0.3 to 3.0 V.
