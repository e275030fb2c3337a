# Master oscillator

The master is the frequency reference of the on-chip tuning loop.
It is a quadrature oscillator built from the filter's own cells: two differential integrator nodes A and B, each a copy of a filter integrator node, are joined by crossing arrays of eight gm_unit each, A to B and B to A inverted.
It therefore runs at gx / C, the filter's shift frequency, at every bank code and vctrl, and the controller counts its cycles against the reference clock.
The controller's trial code drives its two capacitor banks, and the DAC's trial tap drives its varactor wells.
The master is a schematic (circuit/master.spice with circuit/master_amplitude.spice and circuit/squarer.spice), with junction areas on every transistor and the wire loads of the filter's second biquad.

## Ports

| Port | Direction | Description |
|---|---|---|
| vctrl | input | trial tap of the DAC, to the varactor wells of both nodes, 0.3 to 3.0 V |
| sel0 to sel2, selb0 to selb2 | input | trial bank code and its complement, 3.3 V levels, to the master's own cap_bank switches |
| master_en_b | input | low runs the master, 3.3 V level |
| square | output | master clock, vdd_logic levels, one rising edge a cycle, low while the master is off |
| vdd, vss | supply | 3.3 V rail |
| vdd_logic | supply | logic rail of the down-shift and the output buffer |

## Operation

Drive master_en_b low to run the master.
A pmos header connects the master's own rail to vdd, a small MIM capacitor from that rail to one pin of each node kicks the oscillation as the rail rises, and the amplitude control grows the swing to about 0.11 to 0.17 V differential peak and holds it there.
The swing settles within 3.6 us of the enable at every tuning point, so start counting no earlier than 5 us after master_en_b falls, as the bench does.
The frequency follows the swing (see Amplitude control), so count over whole cycles of a settled swing only.

Change the trial code and tap while the master is off, or wait for it to settle again.
In a run of an earlier version (bench run of 2026-12-24 with the bank stepped from code 0 to 2 and vctrl from 0.3 to 1.65 V under power), the common-mode step collapsed the swing, which took about 4.5 us to grow back.
The trial tap must also settle on the master's wells, which are grounded while the master is off (see Varactor wells).

With master_en_b high the header is off, the wells are grounded, square rests low and the master draws 4 to 30 nA from vdd.

## Design

### Nodes and loads

Each node carries a cap_bank and one fixed cap_unit, exactly as the first node of a biquad, so the node's capacitance is (3 + code) capacitor units plus its parasitics.
Because the bank scales the capacitor units and not the parasitics, any fixed difference between a master node and a filter node moves the tracking ratio with the code.
Each master node therefore carries what the first node of the second biquad carries: the outputs of 16 units, the inputs of 12 units, that node's estimated wire load (293 fF from each pin to ground and 224 fF across) and the bank wiring of its cap_bank.

| Units on node A | Outputs | Inputs |
|---|---|---|
| crossing arrays, eight units each way | 8 | 8 |
| amplitude unit | 1 | 1 |
| squarer unit (a twin with free outputs on node B) | | 1 |
| pair of opposite polarity, no net conductance | 2 | 2 |
| load units with their inputs on the reference | 5 | |
| total | 16 | 12 |

A diode-connected unit on the master's rail gives the trip-point reference for the idle bank plates, the inputs of the load units and the amplitude control's bias.
The master holds 35 units in all.

### Amplitude control

The unit is nearly linear, so nothing below the rails limits the swing of a loss-free loop, and the crossing gm falls with the swing.
The master's period at code 2 and 1.65 V was 2.5 % longer at 0.43 V differential peak than at a swing of a few mV (hand runs of 2026-12-24), which is a slowdown of about 13.5 % times the square of the peak in volts, and the swing must be held small and steady.

One unit on each node feeds its own node through four transmission gates.
Straight, it is a negative conductance and the swing grows; crossed, it is a positive conductance and the swing decays.
Both nodes switch together, so the conductance is common to A and B and moves the amplitude without moving the phase: for a conductance g(t) common to both nodes, A + jB evolves as exp(-integral of g dt) times exp(j w t).
Note that the two states still differ in frequency by about 0.4 % (hand run of 2026-12-24), probably because the unit's output current lags, so the average depends on the duty cycle, which stays near one half.

The detector is four pmos followers in weak inversion, one on each node pin, with their sources joined.
Four followers on the trip point with two thirds of the detector's current set the threshold, about 15 mV below the detector at rest.
A two-stage comparator with cascoded inputs compares them and drives the transmission gates.
The comparator has no hysteresis. An earlier version with hysteresis, and with the comparator's kickback on the threshold node, let the swing ripple by about 45 %.
It now switches two to five times a microsecond, and the swing ripples by about 20 % around its mean.
The detector's capacitor hangs on the master's rail, so the detector starts above the threshold and the oscillator grows from the kick.

### Squarer

One unit reads node A, and an inverter that copies the unit's signal inverter squares its output to a rail-to-rail 3.3 V wave.
Because that inverter has the unit's n to p ratio and length, its trip point is the unit's output common mode at every corner.
An inverter of short devices missed 19 of 32 cycles at fast_hot and 85 C (run 9 below) and was replaced.
A thick-oxide inverter on vdd_logic shifts the wave down, so that no thin gate sees the 3.3 V swing, and an sg13_lv inverter on vdd_logic buffers it into the logic.

### Header

The header is an sg13_hv_pmos of 1000 um at 0.45 um, driven by two inverters on vdd from master_en_b.
It drops 3.0 to 3.6 mV over the nine tuning points.
At the filter's supply sensitivity (1169 Hz/mV at tt in the datasheet, about 0.047 % per mV) the drop slows the master by about 0.15 %, which sits in the typical ratio, and its spread over the nine points costs about 0.03 % of tracking.

### Varactor wells

The master's wells are switched to vctrl only while the master runs and are grounded while it is off.
With the nodes at 0 V and the wells high, the kit's varactor model builds an inversion charge that it keeps for 0.1 s.
A cap_unit brought up that way had 2.8 % more capacitance at vctrl 2.0 V and 12.3 % more at 3.0 V than one biased at the trip point from the start, and none at 1.65 V and below (hand run of 2026-12-24).
Without the switch, a master that rests off between tracking counts would run slow by several percent at high vctrl.
The cost is that the trial tap charges the wells (about 30 pF) from 0 V at every enable.

## Results

The bench benches/master.tcl runs the master alone at one setting from a supply ramp, with vctrl rising with the supply through 10 kOhm, the bank pins through the project's bank_driver and master_en_b through 1 kOhm.
The setting at each tuning point is the code and vctrl that the tuning search chose there (datasheet, Tuning), so that both circuits run near 2.5 MHz.
It reads the filter's centre at the same setting from one AC run of the whole filter with the extracted first biquad, waits 5 us after the enable, and counts 32 cycles of node A's zero crossings.
It fails when a cycle of the count lies outside 0.6 to 1.4 times the mean swing, or when the count does not fit its window.
It prints the ratio, its deviation from the typical ratio, the swing, the settling time, the squarer's missing edges, the power in the count, the header drop and the current 1 us after the master is turned off.
Arguments such as `0:1.65 3:1.65` replace the setting.

signoff/complex_filter.toml lists master_amplitude as a cell and runs the bench as master; `make sim BENCH=master CORNER=tt` runs it at one corner.

The settings come from the tuning table of the CI run of 2026-12-23, made before the tuning rule, so some points run at a higher code than the benches now choose. An earlier version's ratio moved with the code at vctrl 3.0 V (the paragraph after the figures below), so the row judges these nine settings, not every code, and the master's node capacitance has not yet been trimmed against the filter over the codes.

The bench now runs in CI as the project row tracking, which holds the deviation of the ratio from its typical value within 0.5 % at the nine points of the tuning row.
The rows below are its runs on the present master (squarer with the first inverter copied from the unit, gmin raised tenfold in the transient), `signoff sim signoff/complex_filter.toml master --corner CORNER --samples 0` at tt, slow_cold and fast_hot of 2026-12-24 (08:59 UTC), each at its corner's three temperatures.

| Point | Ratio | Against typical (0.99753) | Swing, mean |
|---|---|---|---|
| tt, -40 C | 0.99519 | 0.23 % | 115 mV |
| tt, 27 C | 0.99786 | 0.03 % | 140 mV |
| tt, 85 C | 1.0002 | 0.27 % | 163 mV |
| slow, -40 C | 0.99579 | 0.17 % | 110 mV |
| slow, 27 C | 1.0009 | 0.34 % | 135 mV |
| slow, 85 C | 1.002 | 0.45 % | 155 mV |
| fast, -40 C | 0.99361 | 0.39 % | 121 mV |
| fast, 27 C | 0.99564 | 0.19 % | 145 mV |
| fast, 85 C | 0.9979 | 0.04 % | 168 mV |

Each of these runs took about 4 minutes of wall time and 9 CPU minutes for its three points.
The margin is thin (0.05 % at slow, 85 C), and the ratio rises with temperature at every process by 0.4 to 0.6 %, which the master does not copy from the filter; the cause has not been run down.

The earlier runs below, made while the master was designed, use the typical ratio 0.99753 of run 10 (tt and 27 C).
Every figure below is from `signoff sim CONFIG master --samples 0 -j 1` with the corner and temperatures of the runs in this table, on 2026-12-24, with the schematic master against the filter with its extracted first biquad.

| Run | Options | Started (UTC) |
|---|---|---|
| 7 | `--corner tt --at temp=-40,85` | 08:07 |
| 8 | `--corner slow_cold --at temp=-40,85` | 08:07 |
| 9 | `--corner fast_hot --at temp=-40,27,85` | 08:17 |
| 10 | `--corner tt` | 08:17 |
| 11 | `--corner fast_hot --at temp=85` | 08:29 |
| 12 | `--corner slow_cold --at temp=27` | 08:29 |

| Point | Code, vctrl | Filter centre | Master | Ratio | Against typical | Swing, mean (range) | Settling | Power | Run |
|---|---|---|---|---|---|---|---|---|---|
| tt, -40 C | 3, 1.74 V | 2.5019 MHz | 2.4892 MHz | 0.99489 | -0.26 % | 115 mV (94 to 133) | 2.3 us | 2.41 mW | 7 |
| tt, 27 C | 2, 2.12 V | 2.5004 MHz | 2.4942 MHz | 0.99753 | 0 | 140 mV (110 to 166) | 3.1 us | 2.06 mW | 10 |
| tt, 85 C | 1, 2.12 V | 2.5016 MHz | 2.5013 MHz | 0.99987 | +0.23 % | 163 mV (122 to 198) | 3.5 us | 1.83 mW | 7 |
| slow, -40 C | 1, 1.24 V | 2.4983 MHz | 2.4869 MHz | 0.99542 | -0.21 % | 110 mV (83 to 132) | 1.1 us | 1.63 mW | 8 |
| slow, 27 C | 1, 2.78 V | 2.5012 MHz | 2.5035 MHz | 1.00089 | +0.34 % | 135 mV (98 to 167) | 3.6 us | 1.32 mW | 12 |
| slow, 85 C | 0, 1.77 V | 2.5004 MHz | 2.5044 MHz | 1.00160 | +0.41 % | 156 mV (109 to 200) | 3.5 us | 1.29 mW | 8 |
| fast, -40 C | 5, 1.95 V | 2.4991 MHz | 2.4824 MHz | 0.99333 | -0.42 % | 121 mV (105 to 136) | 1.9 us | 3.42 mW | 9 |
| fast, 27 C | 3, 1.84 V | 2.5033 MHz | 2.4917 MHz | 0.99537 | -0.22 % | 146 mV (122 to 167) | 2.7 us | 2.87 mW | 9 |
| fast, 85 C | 2, 1.99 V | 2.5021 MHz | 2.4968 MHz | 0.99790 | +0.04 % | 168 mV (137 to 190) | 3.5 us | 2.31 mW | 11 |

The slow rows run at 3.135 V with the MIM at +10 %, the fast rows at 3.465 V with the MIM at -10 %.
Runs 7 to 10 had the squarer's short first inverter. It loads only the squarer unit's outputs, and at fast and 85 C the ratio read 0.99756 with it against 0.99790 after the change.
Every ratio lies within 0.5 % of the typical value, with 0.08 % left at fast and -40 C and 0.09 % at slow and 85 C.
The ratio rises by 0.46 to 0.62 % from -40 to 85 C at every process, and it follows the temperature rather than the code. The swing is larger when hot, which alone slows the master there by about 0.2 %, so the underlying rise is larger still.
The filter's centre is the mean of its -3 dB frequencies, so it also follows the passband's shape (the preamp's untuned output pole and the sections' Q move with gm), which the master does not copy. That cause is likely but has not been separated by a run.

| Figure | Value | Run |
|---|---|---|
| squarer, missing edges in 32 cycles | 0 at every point after the change, 19 before it at fast and 85 C | 11, 9 |
| header drop | 3.0 to 3.6 mV | 7 to 12 |
| current with the master off | 4 to 30 nA (10 nA at tt) | 7 to 12 |
| vdd_logic power while running | 0.03 to 0.84 uW | 7 to 12 |
| CPU time of one point | 2.6 to 4.0 minutes, two runs sharing a loaded machine | 7 to 12 |

At tt, with the earlier amplitude threshold (five ninths of the detector's current, a swing of about 170 mV) and no well switch, the ratio at vctrl 3.0 V read 1.00335, 0.99694 and 0.99408 at codes 0, 3 and 6, and 0.99413 at code 0 and 0.3 V (bench runs of 2026-12-24 with settings given as arguments).
Part of that spread follows the filter's absolute frequency (4.04 to 1.57 MHz), so it is not a measure of the nodes' fixed capacitance alone.

## Open items

- The tracking margin is thin (0.05 % of the 0.5 % at slow, 85 C), and the points between the tuning row's temperatures and supplies were not run.
- The fixed capacitance of the master's nodes has not been trimmed against the filter at one frequency and several codes.
- The master draws 1.3 to 3.4 mW while it runs, more than the 18 units that the loop's power estimate assumed, because of its 14 load units. One tracking count of about 60 us every 8 ms adds about 15 uW in hold at tt.
- The trial tap charges the master's 30 pF of wells from 0 V at every enable. In hold, through the slow string alone, that takes tens of microseconds and moves the string under the applied tap.
- The start margin of the amplitude control is about 15 mV at rest, about twice the comparator's expected offset. No mismatch samples were run.
- A bank or tap step while the master runs has not been run on this version.
