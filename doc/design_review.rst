Design review
=============

The plan was reviewed before any circuit existed (R1 to R11), a second reading of the plan added two cases (R12 and R13), and R14 was found in simulation.
Later reviews of the whole filter (R15 to R23), of the drawn core, the model and the datasheet (R24 to R32), of the filter over its whole operating range and the plan of the on-chip tuning loop (R33 to R41), and of the whole-range work with the loop's plan against it (R42 to R51) follow the same form.
Each finding below is listed with the fix that was made and the test or run that covers it.
The runs named here are the benches of signoff/complex_filter.toml under ``signoff run`` or ``signoff sim``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Noise and power do not close with a balanced unit. The first cut (unit of 7.6 uS at 15 uA) gave 68 uVrms at tt and 94 uVrms at slow_cold 85 C, against 80.
     - high
     - Noise sizes the unit. Balanced biquad sets, a preamp of nine input units over one load unit, and a common-mode ratio of 0.55. An n-skewed unit was tried and rejected for IM3. The noise row is met (75.5 uVrms worst); noise at 85 C stays open (R12). See the design notes.
     - noise and noise_hot rows, power row, doc/design_notes.md
   * - R2
     - Dividing the I output noise by abs(H(+f))^2 reads 3 dB low, because half of each input's noise falls on the image side.
     - medium
     - The noise figure sums S_outI / abs(H_I(+f))^2 and S_outQ / abs(H_Q(+f))^2 over 1.3 to 3.7 MHz.
     - measurement test with a noiseless complex filter and noisy source resistors
   * - R3
     - The output pin load detunes the last integrator and the gain budget sits on its limit.
     - high
     - Rated load 0.5 pF per pin in every filter bench, counted in the last integrator's fixed part. The preamp gives 9, biquad1 2/3 and biquad2 3/5, for 10.3 to 10.8 dB over the nine tuning points.
     - gain row of the response bench, function_typical row
   * - R4
     - Prototype edges and ideal rejection misstated in the first plan.
     - low
     - Synthetic test spectra are generated from the prototype's poles.
     - measurement tests
   * - R5
     - The tuning range misses the fast cold extreme.
     - high
     - Typical sits at code 2 near vctrl = vdd/2, and every node's parasitics count in its fixed part.
     - tuning row at -40, 27 and 85 C at every corner
   * - R6
     - The fine range may fall under the 1.29x bank step.
     - high
     - Varactor gate length 0.8 um, half of every unit a varactor, measured at code 0 with the switches and load in place.
     - fine_range row of the tuning_range bench
   * - R7
     - A secant tuning search can leave 0.3 to 3.0 V and has no exit.
     - medium
     - The search brackets vctrl within 0.3 to 3.0 V at each code, refines inside the bracket, moves to the neighbouring code when the bracket fails, and always prints its best point.
     - tuning search tests, including an unreachable target
   * - R8
     - An input common-mode step cannot show the biquads' common-mode stability.
     - medium
     - A common-mode current step through kit resistors into each section's output nodes.
     - cm_step bench, its four rows
   * - R9
     - Switched-off capacitor groups float, and the bank path stresses the gate oxide.
     - medium
     - Off groups are held at the trip point (cmref) by small switches. The function bench prints the largest gate-oxide voltages of the bank path.
     - function bench with a code change under power
   * - R10
     - The varicap density of the process specification is not per gate area.
     - low
     - Every varactor is sized from the model's C(V).
     - cap_unit bench
   * - R11
     - CI time closes only if the instance count stays low.
     - low
     - gm is scaled by device width inside the unit, transients stay near 20 us, and only the nodes a figure needs are saved.
     - CI wall time in the README
   * - R12
     - Noise is never checked at its worst corner: the slow process at 3.135 V and 85 C reads about 1.3 times typical.
     - high
     - The project row noise_hot runs the noise bench at 85 C at every corner against the same 80 uVrms. It reads 92.6 uVrms at slow_cold and stays open with two recorded attempts.
     - noise_hot row
   * - R13
     - A die can fall between two codes at a temperature the tuning row does not sample.
     - medium
     - The project row tuning_gap computes, from the end frequencies of every code, the best centre error midway across each gap between adjacent codes.
     - tuning_gap row at -40, 27 and 85 C at every corner
   * - R14
     - The kit's varactor well diode makes every node NaN above about 50 C once vctrl has a source resistance.
     - high
     - The filter benches set the diode's temperature model to level 1, which keeps its vj. See the failure note.
     - every filter bench at 85 C, doc/failure_varactor_well_nan.md
   * - R15
     - The estimated wire loads sat inside cells that are drawn or shared (gm_unit, cap_bank, biquad1), and LVS refuses a schematic with ideal elements.
     - high
     - The estimates moved to the levels that are never drawn: preamp, biquad2 and complex_filter. After the first biquad was extracted, the second biquad's estimates were replaced by the extracted values of the drawn first biquad (bank_wiring and node loads), because the old 71 fF per node was far below the 800 fF that the drawing carries. See doc/failure_layout_detuning.md.
     - lvs of biquad1; response bench at tt before and after the move (gain 10.51 and 10.53 dB, rejection 50.94 dB both, schematic)
   * - R16
     - Image rejection under mismatch has little margin, and the preamp was the suspect.
     - high
     - The sensitivity bench confirmed it: the residual output conductance of the preamp's input array gives 79 % of the image power and the preamp load 15 %. One mend (common-mode devices of twice the area) was simulated and rejected for its gain and preamp pole. The row is met; the stretch row stays open. See the design notes.
     - sensitivity bench (make sensitivity); image_rejection row; mismatch record (make mismatch)
   * - R17
     - Start-up and common-mode settling at the slow process, 85 C and 3.135 V were unproven, with the filter at code 0 and one reference unit holding every idle plate.
     - medium
     - The startup and cm_step benches were run at that crossing; see doc/crossings.md.
     - crossing runs in doc/crossings.md
   * - R18
     - CI time on a 2-core machine.
     - medium
     - The drawn core adds under a minute of layout, extraction, DRC and LVS; the planted layout fault is judged by lvs alone. The whole CI time is in the README.
     - CI wall time in the README
   * - R19
     - The layout fault would be judged on the old drawing.
     - high
     - The fault cap_unit_into_i_bank has build = "make layout", so the patched copy is redrawn and re-extracted before lvs runs. The generator no longer compares netlists itself, so a patched drawing reaches signoff's lvs.
     - faults check of signoff/biquad1.toml
   * - R20
     - A circuit fault that the block simulations see moves the model and the transistors alike, so it cannot fail model_agreement.
     - high
     - The project row model_gain holds the model's own gain to 8.5 to 11.5 dB at every corner. The planted fault cross_pair_wide draws the unit's cross-pair nmos 0.72 um wide in the schematic and the tile; at tt the model then reads 24.79 dB and the transistors 24.41 dB, so model_agreement is still met (0.38 dB) and model_gain fails.
     - model_gain row and the fault cross_pair_wide of signoff/complex_filter.toml
   * - R21
     - A first-order integration step would use most of the agreement limit.
     - medium
     - The model takes a Heun step of 1 ns. The model bench runs it again at 0.5 ns and prints the change: 0.00006 dB at tt, 0.00007 dB at slow_cold and 0.00004 dB at fast_hot in the CI run of 2026-12-23, and 0.0006 dB at tt with the cross-pair fault.
     - step_change_db of the model bench at every corner
   * - R22
     - The model could not make two of its records: its parameters came from one supply, and it had no I to Q imbalance.
     - medium
     - The model bench simulates the blocks at vdd and at vdd plus and minus 50 mV, and the model interpolates every parameter in vdd. The model takes an I to Q gain and phase imbalance at its Q input. The image-blocker record sets it from the worst fixed-seed sample (slow_cold sample 3, 32.8 dB) as the input imbalance that puts the same share of a -2.5 MHz tone onto +2.5 MHz, because that sample's output imbalance alone leaves the model at 48.4 dB.
     - the supply ripple and blocker records in doc/records.md
   * - R23
     - The passband was tilted by the rated load on the last integrator, and the review table said the load was counted in its fixed part while the netlist did not.
     - medium
     - The output integrator of the second biquad takes a half unit in place of its third fixed unit. On the schematic the ripple from 1.3 to 3.7 MHz fell from 1.94 to 0.65 dB at tt (0.73 at -40 C, 0.78 at 85 C). With the extracted first biquad and the preamp's pole it read up to 2.3 dB, and with the half unit's MIM enlarged by 152 fF it reads 0.69 to 0.92 dB over the nine tuning points; see the design notes.
     - ripple printed by the response bench at every corner
   * - R24
     - The extracted wiring was about 30 % double-counted: a flat Magic run kept the capacitance inside the kit's varactor cells (Magic types their gates as stray lv pmos and adds its own gate-to-gate and gate-to-well capacitance), which the varactor model already carries.
     - high
     - layout/extract.tcl extracts the core cell by cell and leaves out the capacitance inside every kit device cell; the MIM plates keep their capacitance to the substrate, which the kit leaves to extraction. It stops when Magic's devices differ in number or kind from the kit deck's. The nodes fell from 733 to 831 fF to 440 to 501 fF on the same drawing, and the second biquad's and the preamp's estimates follow.
     - tests/test_extract.tcl (a missing and a stray device make it stop); the wiring table of ``make layout`` in the design notes
   * - R25
     - p and n, and I and Q, did not see the same wiring (up to 21 fF between p and n of a node).
     - high
     - The core is redrawn with strap lanes in mirrored order, vctrl in its own shielded lane, mirrored switch bars, stacked and mirrored MIMs, alternate units with inputs and outputs swapped, and one bank channel in reversed I and Q order. Magic extracts the core in one step, because its 7 um steps gave the I and Q tracks up to 5 fF of difference that a flat extraction does not show. p to n is now at most 1.4 fF and I to Q at most 2.2 fF on every pair.
     - the p - n and I - Q report of ``make layout``
   * - R26
     - The channel code of the drawing script searched for free lanes, and its three tile drawers had three styles.
     - medium
     - Written lane tables per channel and one tile helper in all three drawers; a check stops the script when two straps of different nets come closer than 0.8 um.
     - ``make layout``; drc and lvs of signoff/biquad1.toml
   * - R27
     - The preamp's pole lies inside the channel: 4.73 MHz at tt and 3.39 MHz at ss, 85 C, 3.135 V, with the gain falling 1.8 and 2.8 dB from 1.3 to 3.7 MHz.
     - high
     - Placed on purpose and counted in the synthesis. More units at the same gain do not move it, a lower gain raises the biquads' noise, and crossing units at its output would centre it where the bank and vctrl do not follow. The second biquad's output integrator carries 152 fF of extra MIM, which tilts the biquads' passband up by about what the pole takes off, so the whole response reads 0.69 to 0.92 dB of ripple over the nine tuning points. The gain window is centred on the spread that the pole causes.
     - preamp bench (benches/preamp.tcl) at every corner; ripple printed by the response bench at every corner; the passband section of the design notes
   * - R28
     - A --schematic run of the whole filter is no longer a filter, and the sensitivity bench ran that way.
     - medium
     - The sensitivity bench moves the drawn biquad's devices in its extracted netlist, and no make target runs the filter with --schematic. The README says that --schematic serves the block benches alone.
     - ``make sensitivity`` on the extracted core; tests/test_sensitivity.tcl
   * - R29
     - The gain left its window at an operating point (11.51 dB at ff, -40 C) and sat near 11 dB.
     - medium
     - The preamp has nine input units, which centres the gain at about 10.1 dB (9.6 to 10.7 dB over the nine tuning points). The project row gain_temps holds the gain to 8.5 to 11.5 dB at -40, 27 and 85 C at every corner.
     - gain_temps row
   * - R30
     - Noise missed at 85 C and 3.135 V on every process (94.1 uVrms at ss).
     - high
     - The bound at 7.5 mW (58.6 uVrms with only the crossing units and the preamp noisy) is below the row, so three more attempts were made. Damping both biquads at their second nodes gave the noise, and a preamp of nine input units and a unit 2 % wider gave IM3 and power back: 79.8 uVrms at ss 85 C, IM3 -35.6 dBc at slow_cold, 7.41 mW at tt. With the flat passband of R27 the sign-off run reads 79.6 uVrms, -35.1 dBc and 7.41 mW. Every margin is small.
     - noise_hot row; doc/attempts/noise_hot_4.md to noise_hot_6.md
   * - R31
     - The image-blocker record's agreement held by construction, because the input imbalance was solved from the transistor sample's own leak.
     - high
     - The leak-matched run is labelled a calibrated impairment and left out of the table against the specification. A model Monte Carlo draws each array's gm, residual conductance and capacitance with sigma / sqrt(n) from 100-sample block runs, and doc/records.md compares its rejection with the transistor samples, to which it was never fitted. On this design its mean rejection at tt reads 2.0 dB above the 40-sample record, outside the record's 1 dB check, and the item stays open in signoff/pending.
     - ``make monte-carlo`` and the model Monte Carlo table of doc/records.md
   * - R32
     - The model's step check was blind to IM3, its common mode was first order, the half unit was never simulated, capacitor loss was left out and the unit counts were copied by hand.
     - medium
     - The common mode is solved at each Heun stage; the model bench halves the step on the 2.5 MHz gain, the 7.5 MHz gain and IM3 at 15 mV and prints the largest change; cap_half is a block of its own; the loss comes from the real part of the unit's admittance; the counts are read from the netlists.
     - step_change_db of the model bench at every corner
   * - R33
     - IM3 missed at -40 C and 3.465 V on every process (-34.40, -34.56 and -34.64 dBc at tt, ss and ff), a combination that no locked corner reaches. The range record then found -34.42 and -33.51 dBc at tt and ff at -40 C and 3.135 V.
     - high
     - The tuning search takes the lowest code that reaches the centre, which holds vctrl lower (the reason first written, flatter varactors, was wrong; see R51): IM3 at -40 C and 3.465 V then reads -36.17 dBc at worst. At -40 C and 3.135 V the tt and ff dice still read -34.42 and -34.52 dBc; a third attempt (MIM switched onto the preamp's outputs by the upper bank bits) met the row but stalled transients and was withdrawn, so that point stays unmet and listed. See the design notes, IM3 at cold.
     - project rows im3_cold (-40 C, 3.465 V) and im3_cold_low (-40 C, 3.135 V); ``make range``; doc/attempts/im3_cold_1.md to im3_cold_3.md
   * - R34
     - Every binding margin was near zero (IM3, noise at 85 C and 3.135 V, power, image rejection of the worst of 120 samples).
     - high
     - The README and the datasheet carry a margin table over the whole range, each worst point with its run. The margin goals (IM3 1 dB, noise 3 %, power 2 %, worst of 120 samples 2 dB, 40-sample mean 40 dB) are listed in signoff/pending while unmet and gate nothing.
     - margin tables; ``make range``; goals in signoff/pending
   * - R35
     - The model's IM3 read 11.5 to 16 dB below the transistors' after the damping move, so its IM3 sweeps did not describe the design.
     - medium
     - Block runs found the term that the model left out, the common-mode current that the unit sources from its output swing (k2o). The model now carries it, the capacitors' terms against plate common mode and differential, and an integrated common-mode network, and reads IM3 at 15 mV 0.24 to 0.39 dB above the im3 bench at the three corners and 0.52 dB above at tt, -40 C and 3.465 V. ``make im3-split`` splits IM3 by mechanism and section.
     - IM3 record of doc/records.md against the im3 bench (``make records``, 2026-12-24); doc/model.md, IM3 against the transistors
   * - R36
     - The IP cannot tune itself; only a bench's search sets the bank and vctrl.
     - medium
     - Left to the on-chip master tuning loop, which is not built yet. Its six locked rows are listed in signoff/pending as not built.
     - rows loop_tuning, logic_bench, logic_reset, flow_violations, flow_slack_slow and flow_slack_fast (pending)
   * - R37
     - Nothing sets the master oscillator's amplitude, and at full swing it does not run at gx / C.
     - high
     - One unit on each node switches between negative and positive conductance from a peak detector and comparator, both nodes together, which holds the swing at 0.11 to 0.17 V differential peak; the period grows by about 13.5 % times the square of the peak (doc/master.md). The master's ratio to the filter's centre stays within 0.45 % of its typical value at the nine tuning points.
     - project row tracking (master bench at the nine tuning points)
   * - R38
     - A bank search at a mid-scale DAC leaves a hole at code 0.
     - high
     - Concerns the tuning loop, not built yet. Note that the filter now tunes at the lowest code that reaches the centre (R33), which a bank search with the DAC at its bottom code finds, the mirror of the search with the DAC at its top code that this finding proposes.
     - logic_bench, when built
   * - R39
     - The held code follows neither temperature nor supply.
     - high
     - Concerns the tuning loop's tracking in hold, not built yet.
     - logic_bench with a drift in hold, when built
   * - R40
     - vctrl's time constant breaks the time to done, the hold power and the CPU budget.
     - high
     - Concerns the tuning loop's DAC, not built yet.
     - loop_tuning and the CI CPU time, when built
   * - R41
     - No noise or power was left to trade for IM3, and a tuning run would exceed the power row.
     - medium
     - The IM3 attempts act at cold alone and none changes the units, so noise at ss, 85 C and 3.135 V and power stay within 0.1 uVrms and 0.01 mW of the earlier design. The tuning run's power concerns the loop, not built yet.
     - noise_hot and power rows; doc/attempts/im3_cold_1.md to im3_cold_3.md
   * - R42
     - A loop whose bank search runs with the DAC at its top tap keeps the highest code that reaches the centre, which undoes the tuning rule that met IM3 at -40 C and 3.465 V.
     - high
     - tune_ctrl searches the bank with the DAC at tap 0 and keeps the lowest code whose slowest setting is at or below the target, the rule of the benches' search. The planted fault logic_highest_code (the search at the top tap, keeping the highest code) fails logic_bench.
     - logic_bench against an exhaustive lowest-code search of the model master; the fault logic_highest_code; the loop bench's code beside the benches' code, when built
   * - R43
     - A bank move in hold leaves the centre a whole bank step off for up to half a second.
     - high
     - After every bank move in hold tune_ctrl runs the tap search again at the new code.
     - logic_bench drift cases
   * - R44
     - CI was over its budget, and the tuning search that every filter bench repeats was most of it.
     - high
     - Each search runs in one ngspice session (the netlist and models read once, each setting by alter, the direct Newton try skipped before gmin stepping), starts at 0.3 V, where the tuning rule is decided, and refines vctrl by regula falsi on the usual shape of the centre against vctrl. A search takes four or five AC runs of about 2.7 s after one load of about 3.5 s, against eight to eleven runs of about 10 s. The response bench at tt with its three temperatures took 96 s of CPU time against 278 s (runs of 2026-12-24), with the same codes and the centre within 0.1 %.
     - tuning search tests (tests/test_tune.tcl); .ci/run prints wall and CPU time
   * - R45
     - ``make range`` stopped at the first run whose row missed.
     - medium
     - Every record run of ``make range`` and ``make records`` keeps a run that exits 1 with its values.csv, and records its exit status in its stamp. The record of the design as it stands was made by one ``make -j3 range`` (2026-12-24).
     - ``make range``; the range record in the design notes
   * - R46
     - Power-up order can latch the default code, or every up-shifter powers up unknown.
     - high
     - tune_ctrl is held in reset while power_good is low and retries a timed-out run at the next tick. The level shifter has a keeper that brings it up off whenever vdd_logic is at 0 V, and the power-good detector holds its output low until the 3.3 V rail passes about 2.7 to 2.9 V.
     - logic_bench (power_good pulled, retry); rows shifter_rest, shifter_rest_unpowered, power_good_rest and power_good_trip (shifters bench)
   * - R47
     - The controller does not see self_tune, so a half-searched setting can reach the filter.
     - high
     - tune_ctrl keeps a trial setting for the master and an applied one for the filter, copied only when a run ends.
     - logic_bench with self_tune raised during a run, and its check that the applied setting moves only at the end of a search or by one tap in hold
   * - R48
     - The loop bench would exceed its CPU share.
     - high
     - Concerns the loop bench on transistors, not built yet.
     - .ci/run CPU time, when built
   * - R49
     - A DAC step is about 1 % where the lowest-code rule puts vctrl, and the taps follow the supply.
     - medium
     - tune_ctrl counts 128 master cycles for the last two tap steps and in hold, picks the nearer tap at the last step, and holds a dead band of three counts (0.37 %), wider than half the largest tap step. The DAC's 128 taps lie at 0.0985 to 0.862 of vdd, denser (14.5 mV at 3.3 V) from 0.89 to 1.91 V where the centre moves most, and the logic bench's model master uses those taps.
     - logic_bench; rows dac_window_bottom, dac_window_top, dac_step and dac_hold (DAC bench)
   * - R50
     - Hold keeps the higher of two codes after drift.
     - medium
     - tune_ctrl moves the bank down once the tap passes each code's DOWN_TAP. The table comes from the bench's behavioural master, whose bank steps are smaller than the filter's, so on the filter at tt hold toggles between two codes. It must be set from the built master's tuning map.
     - logic_bench drift cases against the behavioural master only; loop_integration in signoff/pending
   * - R51
     - The stated reason for the tuning rule, flatter varactors at the lower vctrl, was contradicted by the search's own points.
     - medium
     - The reason was rewritten from the unit's C(vctrl) at -40, 27 and 85 C (its inflection lies about 0.23 V above the plates' level, near 1.45 V of vctrl at -40 C) and the model's IM3 split, in which the varactors' capacitance against the plates' common mode, which follows the slope of C(V), partly cancels the products of the first biquad. The rule stays. In the range record the lowest code tunes the typical and slow dice at -40 C at 1.07 to 1.47 V, near the inflection, but the fast die at 0.74 V (3.135 V) and 0.88 V (3.465 V), well below it, where the code above would sit about as far above it. Whether a rule that takes the code nearest the inflection serves IM3 better there was not run: at ff, -40 C and 3.135 V that would be a fourth IM3 attempt at im3_cold_low, which stays listed after three until the whole specification is built.
     - cap_unit and gm_unit benches at tt, -40 and 85 C (2026-12-24); doc/design_notes.md, IM3 at cold
