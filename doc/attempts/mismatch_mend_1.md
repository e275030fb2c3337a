# Mismatch mend 1, retry on the corrected extraction

## Change

On the present design (commit 252d2ae), the common-mode diodes (xn3, xp3, xn5, xp5) and the cross pair (xn4, xp4, xn6, xp6) of gm_unit were drawn 7.07 um long and sqrt 2 wider, which doubles their gate area at the same W/L.
The diodes became nmos 0.935/7.07 um and pmos 0.46/7.07 um, the cross pair nmos 0.95/7.07 um and pmos 0.46/7.07 um, and their junction areas were scaled with the width.
The signal inverters kept 1.195/5 um and 0.595/5 um, and gm_dummy took the new sizes for the same eight devices.

In layout/biquad1.py, draw_gm kept its columns, gaps and bar order.
The long devices set the height of both device rows, and the 5 um signal devices stop short of the taps, so the drains, gate contacts and bars moved up together by 2.07 um.
The tile grew from 11.46 x 16.1 um to 12.57 x 20.24 um, and GM_LANES moved by 0.61 um to stay mirrored about the tile centre.
No other table or row count changed.
The 34-tile gm row sets the core's width, so the core grew from 409.4 x 300.7 um (0.123 mm2) to 447.2 x 309.0 um (0.138 mm2).

Every horizontal track runs the core's width, so the wiring of each node grew with it (`make layout` on the present design and on the mend, 2026-12-23).

| Net, p and n of I and Q | Present design | Mend | Change of the mean |
|---|---|---|---|
| first node (v1) | 506.7 to 511.6 fF | 529.2 to 534.6 fF | +4.5 % |
| first node, p to n | 223.6, 224.2 fF | 233.4, 234.1 fF | +4.4 % |
| second node (out) | 531.6 to 535.5 fF | 553.4 to 558.8 fF | +4.2 % |
| second node, p to n | 245.5, 246.2 fF | 256.3, 256.9 fF | +4.4 % |
| input (in) | 31.9 to 32.3 fF | 34.2 to 34.7 fF | +7.1 % |
| bank group of one unit | 134.4 to 135.8 fF | 141.4 to 142.8 fF | +5.2 % |
| bank group of two units | 178.7 to 180.8 fF | 185.0 to 189.1 fF | +3.8 % |
| bank group of four units | 317.8 to 319.9 fF | 324.6 to 327.0 fF | +2.2 % |

The second nodes then carry 553 to 559 fF against the 550 fF budget per integrator node, and their I and Q difference reads 4.3 and 4.5 fF against the 4 fF budget.
The same run of the present design reads 5.0 fF of I and Q difference on v1 p, so that budget was already missed on the present drawing.

The figures that moved by more than 3 % were carried into the levels that are not drawn.
In biquad2.spice the first nodes went from 285 to 298 fF to vss and from 224 to 234 fF between p and n, and the second nodes from 271 to 282 fF and from 229 to 240 fF, with the half tile taken off as before.
In bank_wiring.spice the group of one unit went from 69 to 73 fF and from 66 to 69 fF, and the group of two units from 91 to 94 fF and from 89 to 93 fF.
The group of four units moved by 2.2 % and kept its figures.
The preamp's output load went from 67 to 72 fF, with the 4.7 fF of a gm tile's output bar scaled by the bar length to 5.2 fF, because no tile was extracted alone.

The fault patch cap_unit_into_i_bank.patch still applied, with an offset, and its hunk was written again at the new line numbers.
cross_pair_wide.patch was written again with the cross-pair nmos drawn 1.015 um instead of 0.95 um and the same centre gap change from 1.09 to 0.96 um, its first lines kept with the two widths brought up to date.
Both passed `git apply --check`.

## Runs

These commands were run from the project's root on 2026-12-23, in this order.

- `make layout`, twice, once on the present design for its wiring figures and once with the mend
- `signoff run signoff/biquad1.toml --only drc,lvs -j 2`, which passed DRC and LVS on the first drawing of the mend, with 1496 devices extracted
- `signoff sim signoff/complex_filter.toml noise --corner slow_cold --at temp=85 --at vdd=3.135 -j 2 --out /tmp/copyB_noise_hot`
- `signoff sim signoff/complex_filter.toml response --corner tt --samples 8 -j 2 --out /tmp/copyB_response_tt`

The noise run missed the row by more than 1 uVrms, which ends the attempt.
The response run at tt was made after it, so that the record shows what the mend buys in image rejection.
The power bench at tt, the tuning_range and im3 benches at slow_cold, and the response bench at slow_cold and fast_hot without mismatch were not run.
The gm_unit bench was not run, so sigma_gout was not measured again, and neither the faults check nor `make test` was run.

The present design's figures come from the CI run of 2026-12-23 (`.ci/run`, which runs `signoff run` on both configurations), as the README and the datasheet give them.

| Figure | Present design | Mend | Limit |
|---|---|---|---|
| noise at slow_cold, 85 C, 3.135 V | 79.8 uVrms | 90.7 uVrms | 80 max |
| tuning at slow_cold, 85 C, 3.135 V | code 0, vctrl 1.75 V | code 0, vctrl 3.0 V, 2.220 MHz, 11.2 % low | 3 % max |
| image rejection, worst of 8 samples at tt | 32.8 dB | 35.6 dB (sample 3) | 30 min, 40 stretch |
| image rejection at tt without mismatch | 50.5 dB | 50.0 dB | |
| gain at tt | 10.30 dB | 9.24 dB | 8.5 to 11.5 |
| gain at tt, -40 C and 85 C | 10.61 dB, 9.93 dB | 9.97 dB, 8.22 dB | 8.5 to 11.5 |
| tuned codes at tt, -40, 27 and 85 C | 3, 2, 1 | 2, 1, 0 | |
| passband ripple at tt | 0.96 dB | 2.74 dB | goal 1 dB |
| attenuation at 7.5 MHz at tt | 54.8 dB | 55.1 dB | 30 min |
| power at tt | 7.41 mW | not run | 7.5 max |
| fine range at slow_cold | 1.357 | not run | 1.29 min |
| IM3 at slow_cold | -35.6 dBc | not run | -35 max |
| gain at slow_cold and fast_hot, -40, 27 and 85 C | 9.64 to 10.71 dB | not run | 8.5 to 11.5 |

The mend's tuning figure comes from the tuning search inside the noise run, whose log says that 2.5 MHz lies outside the tuning range, and the present design's from the datasheet's tuning table.
The response bench at slow_cold, which judges the tuning row there, was not run.

## Result

Rejected.
noise_hot misses by 10.7 uVrms (90.7 against 80 uVrms), and gain_temps misses at tt and 85 C (8.22 against 8.5 dB).
The slow die at 85 C can no longer be tuned to 2.5 MHz in the noise run, which points to a miss of the tuning row there as well.

The mend raises the worst image rejection of the 8 samples at tt by 2.8 dB, close to the 3.2 dB of the schematic trial.
The three tt points tune one bank code lower, and the gain at tt falls by 1.1 dB at 27 C and by 1.7 dB at 85 C.
The likely cause is the one that the schematic trial showed, the doubled gate capacitance on every output, here with about 4 % more wiring from the wider core.
It lowers the preamp's output pole and loads every integrator node, so the biquads' noise is referred through less gain.
The preamp bench was not run, so the pole itself was not measured.

The circuit, the drawing, the wire estimates and the fault patches were returned to the present design, and only this record was kept.
If you take up the image rejection again, keep in mind that any capacitance added on the unit's outputs costs gain, noise and tuning range at the slow, hot end.
