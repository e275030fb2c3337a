# Tuning controller

logic/tune_ctrl.sv is the controller of the on-chip master tuning loop, in synthesisable SystemVerilog.
It runs on clk_ref (16 MHz) from vdd_logic (1.2 V) and counts reference cycles over a number of cycles of the master oscillator, which runs at the filter's shift frequency at the same bank code and vctrl.
From those counts it finds the lowest bank code that reaches the target and the DAC tap nearest to it, applies that setting to the filter, and then keeps it on target while the die warms or the supply moves.

It keeps two settings.
The trial code and tap drive the master alone, and the controller moves them during a search.
The applied code and tap drive the filter, and they change only when a search ends or by one tap in hold, so a half-searched setting never reaches the filter, whatever self_tune does.

## Ports

| Port | Direction | Description |
|---|---|---|
| clk_ref | input | reference clock, 16 MHz |
| rst_n | input | asynchronous reset, low active, whose rising edge starts a run |
| power_good | input | the 3.3 V rail detector after its down-shift, which holds the controller in reset while low |
| self_tune | input | high while the loop drives the filter, which lets the controller track in hold (synchronised inside) |
| master | input | the master's square wave from the squarer, asynchronous, synchronised by two flops |
| trial_bank[2:0] | output | bank code of the master's two cap_banks |
| trial_tap[6:0] | output | DAC tap of the master's wells, 0 is the bottom (0.3 V) |
| bank[2:0] | output | applied bank code, to the bank mux |
| tap[6:0] | output | applied DAC tap, to the filter's vctrl through the self_tune switch |
| master_en | output | the master's header, high while the master runs for a search or a tracking count |
| kick | output | start-up unit of the master, high after master_en rises until four master edges are seen or the settling time ends |
| fast | output | the DAC's low-resistance string, high during a run and during a search after a bank move |
| done | output | high while the applied setting comes from a finished run and the loop holds or tracks |
| tune_error | output | high after a run or tracking count that found no setting, until a run succeeds |

After reset the applied and trial settings are code 2 and tap 64 (mid-scale), and every other output is low.
All outputs are registered.

## Parameters

| Parameter | Default | Meaning |
|---|---|---|
| TARGET_COUNT | 819 | clk_ref cycles over 128 master cycles at the target |
| DEAD_BAND | 3 | counts (of 128 master cycles) inside which hold leaves the tap alone |
| SETTLE_CYCLES | 480 | cycles (30 us) from master_en to the first count, for the master's swing |
| STEP_CYCLES | 32 | cycles (2 us) after each trial step, for the DAC's fast string |
| EDGE_TIMEOUT | 255 | cycles (16 us) without a master edge that end a count in error, at most 255 |
| KICK_EDGES | 4 | master edges that end kick, at most 7 |
| TICK_BITS | 17 | the tracking tick is 2^TICK_BITS cycles (8.2 ms) |
| DOWN_TAP | see Hold | bank-down tap of each code, 7 bits a code, code 7 first |

TARGET_COUNT is 128 x 16 MHz / (2.5 MHz x r), where r is the typical ratio of the master's frequency to the filter's centre at the same code and vctrl.
The default 819 assumes r = 1, which puts the target at 2.5006 MHz.
Set it from the tracking record once that ratio is measured.

## The run

A run starts when rst_n rises with power_good high, when power_good rises with rst_n high, and when self_tune rises while the controller is idle.
It turns the master on with kick and fast, waits SETTLE_CYCLES for the swing, and then counts the master at each trial setting.
A count starts at a synchronised rising edge of the master and ends M edges later, with M = 32 for the bank steps and the first five tap steps and M = 128 for the last two tap steps and every tracking count.
A 32-cycle count is scaled by four, so every comparison is made against TARGET_COUNT.
A count at or above the target means the master runs at or below the target frequency.

The bank search is a three-step successive approximation with the DAC at tap 0, the slowest setting of each code.
It finds the lowest code whose slowest setting is at or below the target, the benches' tuning rule, because IM3 at -40 C is better at that code (design notes, IM3 at cold).
Each code's fine range (1.333 at least) is wider than the step to the next code (1.29 at most), so that code always reaches the target.

The tap search is a seven-step successive approximation at the chosen code.
After the last step the controller picks the nearer of the two taps around the target from their counts.
Where the last two steps both kept or both dropped their tap, the count one tap further is extrapolated from those two.
At the end the trial setting is copied to the applied one, master_en and fast fall, and done rises.

A run takes 255 to 286 us over the nine dies of the logic bench, and at most 289 us over all its runs, against a budget of 300 us.
The master must stay below about 7 MHz, because each half period must hold at least one clk_ref edge.
The behavioural master reaches 5.9 MHz at code 0 and tap 127 on the fastest die.

## Hold and tracking

While self_tune is high and the controller is idle, every tick turns the master on for one 128-cycle count at the applied setting.
If the count lies more than DEAD_BAND from the target, the applied tap moves one step toward it.
A dead band of three counts (0.37 %) is wider than half the largest tap step (0.29 %), so hold does not toggle between two taps.

The bank moves up one code when the tap sits at 0 and the master is still fast.
It moves down one code once the tap passes the code's DOWN_TAP entry, so that hold keeps the lowest code that reaches, as a run would.
After either move the controller runs the tap search again at the new code with fast high, and the filter keeps its setting until that search ends.

The default DOWN_TAP entries are four steps above the tap at which code c reaches the frequency of code c - 1 at tap 0, in the behavioural model of the logic bench with the capacitor unit's C(vctrl) at tt.

| Code | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|
| Tap at which the code runs as fast as the code below at tap 0 | 62 | 56 | 52 | 49 | 46 | 44 | 42 |
| DOWN_TAP | 66 | 60 | 56 | 53 | 50 | 48 | 46 |

A MIM 10 % off moves the crossing by one or two taps, inside the four-step margin.
Set the table from the built master's tuning map.

While self_tune is low, the ticks do nothing and the master stays off.

## Errors and retry

A count ends in error when no master edge comes for EDGE_TIMEOUT cycles after the settling time or between two edges.
A run also ends in error when the target lies outside the range: at code 0 the master is still more than DEAD_BAND slow at tap 127, or at code 7 it is still more than DEAD_BAND fast at tap 0.
A tracking count ends in error in the same two cases at the end codes.

On an error the master turns off, tune_error rises, done falls, and the applied setting stays as it was (code 2 and tap 64 after reset).
The next tick with self_tune high starts a new run, and so does a rising self_tune.
tune_error stays high until a run succeeds.

## Reset and self_tune

rst_n and power_good are combined and reset every flop at once, and two flops synchronise the release to clk_ref.
In reset the master is off, fast, kick, done and tune_error are low, and both settings are code 2 and tap 64.
A power-up with vdd_logic and clk_ref ahead of the 3.3 V rail therefore waits for power_good and runs with the master powered.

A run that rst_n starts goes ahead whatever self_tune is, so the applied setting is ready when you raise self_tune.
A rising self_tune during a run is ignored, and the run applies its result when it ends.

## Verification

Three benches judge the controller, each at tt only, because logic has no process, supply or temperature and the flow judges its own corners.

| Bench | Row | What it does |
|---|---|---|
| logic | logic_bench | the controller around a behavioural master in Icarus, with every check counted |
| logic_reset | logic_reset | a reset test in Icarus on the RTL and on the netlist synthesised to the kit's cells |
| flow | flow_violations, flow_slack_slow, flow_slack_fast | the kit's stock OpenROAD flow through logic/flow.tcl |

The behavioural master (logic/master_model.sv) runs at f = k gm / ((3.5 + code) Cu(v) + 1.2 pF), with Cu(v) the cap_unit bench's C(vctrl) at tt, half MIM and half varactor, and the DAC's 128 taps evenly from 0.3 to 3.0 V.
k puts the typical die at 2.5 MHz at code 1 and 1.20 V, where the benches tune it, and the fixed 1.2 pF gives code 0 a fine range of 1.36.
Its nine dies take the gm of the gm_unit bench at -40, 27 and 85 C at each corner against tt at 27 C (0.695 to 1.510), with the MIM at 1.1 for the slow dies and 0.9 for the fast ones.
Its DAC settles with 0.3 us on the fast string and 2.5 us on the hold string, and its frequency starts 2 % high and settles with 5 us after master_en.

The logic bench checks the following.
Its tick is 2^12 cycles (256 us) in place of 2^17, so that the drift cases fit in about 40 s.

- The nine dies, each run from reset, against an exhaustive search of the same model: the code must be the lowest that reaches, and the tap no more than 0.37 % (three counts) worse than the nearest tap. A code is judged with a tolerance of 0.55 % (one count of a 32-cycle window). Each run must finish within 300 us.
- The target swept finely across all eight codes (649 runs, as a sweep of the die's gm against the fixed target, with the MIM at 1.0, 0.9 and 1.1), with the same checks.
- A target above the range at code 0 and below it at code 7: tune_error, with the reset setting kept.
- A master that never starts: tune_error within 60 us, then a run at the next tick once it starts.
- rst_n and power_good pulled in the middle of a run: the master off and the reset setting at once, then a good run.
- self_tune raised in the middle of a run, then low for three ticks (no tracking), then rising (a new run).
- Drift in hold: the die's gm moved by 0.1 % or 0.2 % a tick, down by 20 %, up by 60 % and down by 25 %, then from 1.0 with the MIM at 1.1 down by 15 %, each followed by 40 ticks. The held code is then compared with the exhaustive lowest-code search, where a code one above is accepted only while its tap has not passed DOWN_TAP.
- A master lost in hold: tune_error with the applied setting kept, then a run at a later tick.
- On every clk_ref cycle, that the applied setting moves only at the end of a search or by one tap in hold, and that the outputs rest at their reset values in reset.

The reset test drives rst_n low with every other input unknown, holds power_good low with rst_n high, releases into a run, pulls rst_n between clock edges in a run and power_good in hold, and counts the output bits that are ever x or z.
It runs on the RTL and on a netlist that Yosys maps to the kit's typical cells, simulated with the kit's Verilog models.

To run a bench, use `signoff sim signoff/complex_filter.toml logic --corner tt` (or logic_reset, or flow).
To run the flow alone, use `tclsh logic/flow.tcl build/flow`, which prints the same figures.

## Flow

logic/flow.tcl runs the stock flow at $FLOW_HOME on the platform ihp-sg13g2 with logic/flow/config.mk, then the platform's KLayout DRC deck on the final GDS, and then OpenSTA on the routed database with its parasitics, once for each corner with that corner's cells alone.
The flow repairs against both corners (CORNERS = slow fast, 1.08 V at 125 C and 1.32 V at -40 C) with a hold margin of 0.2 ns.
logic/flow/constraint.sdc gives the 62.5 ns clock with 0.5 ns of setup uncertainty, a 5 % derate on every delay (0.95 early, 1.05 late), false paths from the four asynchronous inputs, and 20 % of the period with 10 fF at the outputs.
The tracks follow the cells' grid (0.48 um in x, 0.42 um in y on Metal1 to Metal5), the clock tree keeps the cells' fanout limit of 8, and synthesis maps for area.

violations is the sum of the router's last count, the DRC items, the antenna violations, and the slew, capacitance and fanout violations at both corners.
The DRC deck's global and windowed density rules (14 items: AFil.g, AFil.g2, M1.j to M5.j, M1Fil.h to M5Fil.h, TM1.c and TM2.c) judge a whole chip after fill, so they are printed as density_items and left out of violations.
They must be met when the controller is placed in the IP and the top level is filled.

## Results

The figures are from `signoff sim` of each bench at tt on 2026-12-24, on the design as it stands, and the planted fault from `signoff run` with faults only on the same day.

| Bench | Figure | Value | Wall time | CPU time |
|---|---|---|---|---|
| logic | failures (of 2680 checks) | 0 | 47 s | 47 s |
| logic | longest time to done | 288.5 us | | |
| logic | worst error of a run's setting against the target | 0.39 % | | |
| logic | worst excess over the nearest tap | 0.27 % | | |
| logic_reset | unknown outputs, RTL and cells | 0 and 0 | 4.7 s | 4.8 s |
| flow | violations | 0 (route 0, DRC 0, antenna 0, limits 0), and 14 density items | 207 s | 275 s |
| flow | worst setup and hold slack, slow corner | 48.01 ns, 0.469 ns | | |
| flow | worst setup and hold slack, fast corner | 48.87 ns, 0.196 ns | | |

The routed block is 267 um square (0.071 mm2) with 1715 cells (132 flip-flops) and 39 % of its core in cells.

| Die | gm | MIM | Code | Tap | Exhaustive search | Master against target | Time to done |
|---|---|---|---|---|---|---|---|
| tt, -40 C | 1.253 | 1.0 | 2 | 17 | code 2, tap 17 | 0.014 % | 254.7 us |
| tt, 27 C | 1.000 | 1.0 | 1 | 42 | code 1, tap 42 | -0.157 % | 260.8 us |
| tt, 85 C | 0.833 | 1.0 | 0 | 41 | code 0, tap 41 | -0.164 % | 269.7 us |
| ss, -40 C | 1.017 | 1.1 | 1 | 46 | code 1, tap 46 | 0.141 % | 262.6 us |
| ss, 27 C | 0.825 | 1.1 | 0 | 50 | code 0, tap 50 | -0.070 % | 272.7 us |
| ss, 85 C | 0.695 | 1.1 | 0 | 113 | code 0, tap 112 | 0.074 % | 286.0 us |
| ff, -40 C | 1.510 | 0.9 | 4 | 33 | code 4, tap 33 | -0.134 % | 255.6 us |
| ff, 27 C | 1.191 | 0.9 | 2 | 28 | code 2, tap 27 | 0.270 % | 255.2 us |
| ff, 85 C | 0.983 | 0.9 | 1 | 38 | code 1, tap 38 | -0.167 % | 259.4 us |

The ff die at 27 C ends one tap above the nearest: its target lies within a count of a 32-cycle window from a tap that the fifth step tests, so that step kept a tap that is in fact 0.27 % fast, and the two 128-cycle steps can only search above it.
A redundant fine step would remove such misses at the cost of one more 128-cycle count (about 53 us), which the 300 us budget does not leave.

The planted fault tests/faults/logic_highest_code.patch runs the bank search at tap 127 and keeps the highest code whose fastest setting reaches the target.
The logic bench fails it with 515 failed checks (faults check, 81 s).
