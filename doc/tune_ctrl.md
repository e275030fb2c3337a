# Tuning controller

logic/tune_ctrl.sv is the controller of the on-chip master tuning loop, in synthesisable SystemVerilog.
It runs on clk_ref (16 MHz) from vdd_logic (1.2 V) and counts reference cycles over a number of cycles of the master oscillator, which runs at the filter's shift frequency at the same bank code and vctrl.
From those counts it finds the lowest bank code that reaches the target and the DAC tap nearest to it, applies that setting to the filter, and then tracks the tap in hold while the die warms or the supply moves.

It keeps two settings.
The trial code and tap drive the master alone, and the controller moves them during a search.
The applied code and tap drive the filter, and they change only when a search ends or by one tap in hold, so a half-searched setting never reaches the filter, whatever self_tune does.
While a search runs, apply is low and the DAC's vctrl switch is open, so the filter holds its vctrl on its own wells and the trial steps stay off it.

## Ports

| Port | Direction | Description |
|---|---|---|
| clk_ref | input | reference clock, 16 MHz |
| rst_n | input | asynchronous reset, low active, whose rising edge starts a run |
| power_good | input | the 3.3 V rail detector after its down-shift, which holds the controller in reset while low |
| self_tune | input | high while the loop drives the filter, which lets the controller track in hold (synchronised inside) |
| master | input | the master's square wave from the squarer, asynchronous, synchronised by two flops |
| trial_bank[2:0] | output | bank code of the master's two cap_banks |
| trial_tap[6:0] | output | DAC tap of the master's wells, 0 is the bottom (0.0985 of vdd) |
| bank[2:0] | output | applied bank code, to the bank mux |
| tap[6:0] | output | applied DAC tap, to the filter's vctrl through the vctrl switch |
| master_en | output | the master's header, high while the master runs for a search or a tracking count |
| kick | output | start-up unit of the master, high after master_en rises until four master edges are seen or the settling time ends |
| fast | output | the DAC's low-resistance string, high during a run, during a search after a bank move, and for APPLY_CYCLES after each search while vctrl follows the new applied tap |
| apply | output | the DAC's vctrl switch, closed while apply and self_tune are both high; low exactly while a search runs |
| done | output | high while the applied setting comes from a finished run and the loop holds or tracks |
| tune_error | output | high after a run or tracking count that found no setting, until a run succeeds |

After reset the applied and trial settings are code 2 and tap 64 (mid-scale), apply is high, and every other output is low.
All outputs are registered.

## Parameters

| Parameter | Default | Meaning |
|---|---|---|
| TARGET_COUNT | 819 | clk_ref cycles over 128 master cycles at the target |
| DEAD_BAND | 3 | counts (of 128 master cycles) inside which hold leaves the tap alone |
| SETTLE_CYCLES | 480 | cycles (30 us) from master_en to the first count, for the master's swing |
| STEP_CYCLES | 64 | cycles (4 us) after each trial step, for the DAC's fast string |
| APPLY_CYCLES | 192 | cycles (12 us) that fast stays high after a search, while the filter's vctrl follows the applied tap |
| EDGE_TIMEOUT | 255 | cycles (16 us) without a master edge that end a count in error, at most 255 |
| KICK_EDGES | 4 | master edges that end kick, at most 7 |
| TICK_BITS | 17 | the tracking tick is 2^TICK_BITS cycles (8.2 ms) |
| DOWN_TAP | see Hold | bank-down tap of each code, 7 bits a code, code 7 first |

TARGET_COUNT is 128 x 16 MHz / (2.5 MHz x r), where r is the typical ratio of the master's frequency to the filter's centre at the same code and vctrl.
The default 819 assumes r = 1, which puts the target at 2.5006 MHz.
Set it from the tracking record once that ratio is measured.

The DAC bench (doc/loop_blocks.md) sets the two waits.
A trial step into the master's 30 pF settles to 0.1 % in at most 2.54 us (slow_cold), and STEP_CYCLES gives it 4 us, because the wells hold more than their mid-scale 30 pF toward the bottom of the range.
The applied step into the filter's 160 pF settles in at most 10.97 us (slow_cold), and APPLY_CYCLES gives it 12 us, which also leaves a step across the whole range within 2 mV.
On the slow string alone the same step would take about 100 us (94 kOhm at mid-scale into 160 pF).
SETTLE_CYCLES belongs to the master, and it must follow the master's swing once that is measured.

## The run

A run starts when rst_n rises with power_good high, when power_good rises with rst_n high, and when self_tune rises while the controller is idle.
It turns the master on with kick and fast, drops apply, waits SETTLE_CYCLES for the swing, and then counts the master at each trial setting.
A count starts at a synchronised rising edge of the master and ends M edges later, with M = 32 for the bank steps and the first five tap steps and M = 128 for the last two tap steps and every tracking count.
A 32-cycle count is scaled by four, so every comparison is made against TARGET_COUNT.
A count at or above the target means the master runs at or below the target frequency.
A 32-cycle count whose scaled value reaches the target before its last edge ends there, because it can only read slow, so no 32-cycle count takes longer than about 12.8 us.

The bank search is a three-step successive approximation with the DAC at tap 0, the slowest setting of each code.
It finds the lowest code whose slowest setting is at or below the target, the benches' tuning rule, because IM3 at -40 C is better at that code (design notes, IM3 at cold).
Each code's fine range (1.333 at least) is wider than the step to the next code (1.29 at most), so that code always reaches the target.

The tap search is a seven-step successive approximation at the chosen code.
After the last step the controller picks the nearer of the two taps around the target from their counts.
Where the last two steps both kept or both dropped their tap, the count one tap further is extrapolated from those two.
At the end the trial setting is copied to the applied one, apply rises and master_en falls.
fast stays high for APPLY_CYCLES while the filter's vctrl follows, and then fast falls and done rises.

A run takes 282 to 289 us over the nine dies of the logic bench, and at most 288.7 us over all its runs, against a budget of 300 us.
The waits take 78 us of it: 30 us of SETTLE_CYCLES, 36 us of STEP_CYCLES (nine steps) and 12 us of APPLY_CYCLES.
The budget therefore holds while SETTLE_CYCLES stays below about 41 us.
The master must stay below about 7 MHz, because each half period must hold at least one clk_ref edge.
The behavioural master reaches 5.9 MHz at code 0 and tap 127 on the fastest die.

## Hold and tracking

While self_tune is high and the controller is idle, every tick turns the master on for one 128-cycle count at the applied setting.
If the count lies more than DEAD_BAND from the target, the applied tap moves one step toward it.
A dead band of three counts (0.37 %) is wider than half the largest tap step (0.27 %, half of 0.543 % in the logic bench's model over MIM and supply), so hold does not toggle between two taps.

The bank moves up one code when the tap sits at 0 and the master is still fast.
It moves down one code once the tap passes the code's DOWN_TAP entry.
After either move the controller drops apply and runs the tap search again at the new code with fast high.
The filter keeps its applied setting and holds its vctrl on its own wells until that search ends, and then vctrl follows the new applied tap as at the end of a run.
With the switch closed, a trial step would move vctrl by about 95 mV through the shared string, about 2 % of the centre, and with it open the DAC bench reads at most 0.27 mV.
done stays high throughout.

The crossing of code c is the lowest tap at which code c runs as fast as code c - 1 at tap 0.
The DAC's taps are fractions of vdd, so the crossings move with the supply as well as with the MIM, and the highest crossing lies five to eight taps above the one at 3.3 V and MIM 1.0.
Each DOWN_TAP entry is two taps above the highest crossing over MIM 0.9 to 1.1 and vdd 3.135 to 3.465 V, in the behavioural model of the logic bench with the DAC's taps and the capacitor unit's C(vctrl) at tt.
Below the crossing, a move down would find the lower code still fast at tap 0 and move back up at the next tick.

| Code | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|
| Crossing at MIM 1.0 and 3.3 V, behavioural model | 69 | 59 | 53 | 48 | 45 | 41 | 39 |
| Highest crossing, behavioural model | 77 | 66 | 59 | 54 | 50 | 47 | 44 |
| DOWN_TAP | 79 | 68 | 61 | 56 | 52 | 49 | 46 |

The DOWN_TAP table comes from the behavioural master, whose bank steps are smaller than the filter's.
On the filter at tt the crossing of code 1 lies far above DOWN_TAP[1].
In the tuning map (datasheet, Tuning, `make curves` of 2026-12-23) code 1 reaches the centre of code 0 at 0.3 V only near 2.1 V of vctrl, about tap 98, while DOWN_TAP[1] is tap 79 (1.78 V at 3.3 V).
As shipped, hold therefore moves down to a code that cannot reach the target, moves back up and toggles between the two codes, with the filter off centre at the lower code between the moves.
Set the table from the built master's tuning map before the loop is closed.

While self_tune is low, the ticks do nothing and the master stays off.

## Errors and retry

A count ends in error when no master edge comes for EDGE_TIMEOUT cycles after the settling time or between two edges.
A run also ends in error when the target lies outside the range: at code 0 the master is still more than DEAD_BAND slow at tap 127, or at code 7 it is still more than DEAD_BAND fast at tap 0.
A tracking count ends in error in the same two cases at the end codes.

On an error the master turns off, apply rises, tune_error rises, done falls, and the applied setting stays as it was (code 2 and tap 64 after reset).
The next tick with self_tune high starts a new run, and so does a rising self_tune.
tune_error stays high until a run succeeds.

## Reset and self_tune

rst_n and power_good are combined and reset every flop at once, and two flops synchronise the release to clk_ref.
In reset the master is off, fast, kick, done and tune_error are low, apply is high, and both settings are code 2 and tap 64.
Note that the level shifter of apply rests low while vdd_logic is down, so the vctrl switch stays open until the controller is powered.
A power-up with vdd_logic and clk_ref ahead of the 3.3 V rail therefore waits for power_good and runs with the master powered.

A run that rst_n starts goes ahead whatever self_tune is, so the applied setting is ready when you raise self_tune.
A rising self_tune during a run is ignored, and the run applies its result when it ends.
Until then the switch stays open, so vctrl keeps the level it had on the vctrl pin.

## Verification

Three benches judge the controller, each at tt only, because logic has no process, supply or temperature and the flow judges its own corners.

| Bench | Row | What it does |
|---|---|---|
| logic | logic_bench | the controller around a behavioural master in Icarus, with every check counted |
| logic_reset | logic_reset | a reset test in Icarus on the RTL and on the netlist synthesised to the kit's cells |
| flow | flow_violations, flow_slack_slow, flow_slack_fast | the kit's stock OpenROAD flow through logic/flow.tcl |

The behavioural master (logic/master_model.sv) runs at f = k gm / ((3.5 + code) Cu(v) + 1.2 pF), with Cu(v) the cap_unit bench's C(vctrl) at tt, half MIM and half varactor.
k puts the typical die at 2.5 MHz at code 1 and 1.20 V, where the benches tune it, and the fixed 1.2 pF gives code 0 a fine range of 1.36 over 0.3 to 3.0 V.
The tap voltages are the DAC's own.
benches/logic.tcl runs `tclsh circuit/dac.tcl -taps`, which prints each tap's fraction of vdd from the string plan that writes circuit/dac.spice (end ratios 0.0985 and 0.862 and the five step regions), and the model multiplies them by the die's supply.
A change to the string plan therefore reaches the model at the next run, and the DOWN_TAP check below tells you whether the table still fits the model.
Its nine dies take the gm of the gm_unit bench at -40, 27 and 85 C at each corner against tt at 27 C (0.695 to 1.510), with the MIM and the supply of their corner: 1.0 and 3.3 V for tt, 1.1 and 3.135 V for ss, 0.9 and 3.465 V for ff.
Its trial tap settles with 0.37 us on the fast string and 2.8 us on the hold string, and the filter's vctrl follows the applied tap with 1.59 us on the fast string and 15 us on the hold string while apply and self_tune are high, and holds while either is low.
The fast time constants are the DAC bench's settling times at slow_cold over ln(1000).
Its frequency starts 2 % high and settles with 5 us after master_en.

The logic bench checks the following.
Its tick is 2^12 cycles (256 us) in place of 2^17, so that the drift cases fit in a bench of about a minute.

- DOWN_TAP against the DAC's taps: each entry must be exactly two taps above the highest crossing of its code over MIM 0.9, 1.0 and 1.1 and vdd 3.135, 3.3 and 3.465 V. The bench prints the table that the taps ask for. Over the same range, half the largest step of the master's frequency from one tap to the next must lie inside the dead band.
- The nine dies, each run from reset, against an exhaustive search of the same model: the code must be the lowest that reaches, and the tap no more than 0.37 % (three counts) worse than the nearest tap. A code is judged with a tolerance of 0.55 % (one count of a 32-cycle window). Each run must finish within 300 us.
- The target swept finely across all eight codes (644 runs, as a sweep of the die's gm against the fixed target, with the MIM and supply at 1.0 and 3.3 V, 0.9 and 3.465 V, and 1.1 and 3.135 V), with the same checks.
- A target above the range at code 0 and below it at code 7: tune_error, with the reset setting kept.
- A master that never starts: tune_error within 60 us, then a run at the next tick once it starts.
- rst_n and power_good pulled in the middle of a run: the master off and the reset setting at once, then a good run.
- self_tune raised in the middle of a run, then low for three ticks (no tracking), then rising (a new run).
- Drift in hold: the die's gm moved by 0.1 % or 0.2 % a tick, down by 20 %, up by 60 % and down by 25 %, then from 1.0 with the MIM at 1.1 down by 15 %, each followed by 40 ticks. The held code is then compared with the exhaustive lowest-code search, where a code one above is accepted only while its tap has not passed DOWN_TAP.
- Supply drift in hold: the ff die at -40 C tuned at 3.465 V, then vdd moved by 5 mV a tick down to 3.135 V and back, each followed by 40 ticks and the same comparison. Every tap moves with vdd.
- A master lost in hold: tune_error with the applied setting kept, then a run at a later tick.
- On every clk_ref cycle, that the applied setting moves only as apply rises at the end of a search or by one tap in hold, that apply is low exactly while master_en and fast are both high, that fast stays high without the master for no longer than APPLY_CYCLES, and that the outputs rest at their reset values in reset.
- At the start of every count of a search, that the trial tap lies within 0.1 % of its last step (step_residual_pct).
- Whenever fast falls at the end of a search with self_tune high, that the filter's vctrl lies within 2 mV of the applied tap (vctrl_error_mv), which is 0.06 % of the centre at the steepest point of C(V).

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

The figures are from `signoff sim signoff/complex_filter.toml BENCH --corner tt --samples 0` of each bench on 2026-12-24, on the design as it stands.

| Bench | Figure | Value | Wall time |
|---|---|---|---|
| logic | failures (of 2691 checks) | 0 | 62 s |
| logic | longest time to done | 288.7 us | |
| logic | worst error of a run's setting against the target | 0.32 % | |
| logic | worst excess over the nearest tap | 0.30 % | |
| logic | worst residual of a trial step at the start of a count (step_residual_pct) | 0.0014 % | |
| logic | worst distance of the filter's vctrl from the applied tap when fast falls (vctrl_error_mv) | 0.65 mV | |
| logic_reset | unknown outputs, RTL and cells | 0 and 0 | 4 s |
| flow | violations | 0 (route 0, DRC 0, antenna 0, limits 0), and 14 density items | 176 s |
| flow | worst setup and hold slack, slow corner | 47.64 ns, 0.466 ns | |
| flow | worst setup and hold slack, fast corner | 48.71 ns, 0.197 ns | |

The routed block is 272 um square (0.074 mm2) with 1780 cells (135 flip-flops) and 39 % of its core in cells.
The filter's vctrl was judged at 13 ends of a search with self_tune high, among them the searches after the bank moves of the drift cases.

| Die | gm | MIM | vdd | Code | Tap | Exhaustive search | Master against target | Time to done |
|---|---|---|---|---|---|---|---|---|
| tt, -40 C | 1.253 | 1.0 | 3.3 V | 2 | 8 | code 2, tap 8 | 0.022 % | 282.3 us |
| tt, 27 C | 1.000 | 1.0 | 3.3 V | 1 | 39 | code 1, tap 39 | -0.108 % | 285.0 us |
| tt, 85 C | 0.833 | 1.0 | 3.3 V | 0 | 38 | code 0, tap 38 | -0.001 % | 286.4 us |
| ss, -40 C | 1.017 | 1.1 | 3.135 V | 1 | 49 | code 1, tap 49 | 0.042 % | 284.2 us |
| ss, 27 C | 0.825 | 1.1 | 3.135 V | 0 | 56 | code 0, tap 56 | 0.099 % | 287.3 us |
| ss, 85 C | 0.695 | 1.1 | 3.135 V | 0 | 126 | code 0, tap 127 | -0.112 % | 288.7 us |
| ff, -40 C | 1.510 | 0.9 | 3.465 V | 4 | 23 | code 4, tap 23 | 0.038 % | 284.1 us |
| ff, 27 C | 1.191 | 0.9 | 3.465 V | 2 | 15 | code 2, tap 15 | -0.060 % | 283.5 us |
| ff, 85 C | 0.983 | 0.9 | 3.465 V | 1 | 30 | code 1, tap 30 | 0.031 % | 283.8 us |

The ss die at 85 C ends one tap below the nearest, which is the top tap of code 0.
At 3.135 V the top tap is 2.702 V, so this die sits at the end of the DAC's range, and a slightly slower die would end in tune_error.
Whether the filter itself keeps that margin at ss, 85 C and 3.135 V is for the loop bench to show.

In the supply drift the ff die at -40 C holds code 4, at tap 29 once vdd has fallen to 3.135 V and at tap 24 once it is back at 3.465 V, with no bank move, since its tap stays below the DOWN_TAP of 56.

The planted fault tests/faults/logic_highest_code.patch runs the bank search at tap 127 and keeps the highest code whose fastest setting reaches the target.
The logic bench fails it with 505 failed checks (`tclsh benches/logic.tcl` on a copy with the patch applied, 2026-12-24, 62 s).
